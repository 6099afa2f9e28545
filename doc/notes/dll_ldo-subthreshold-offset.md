# dll_ldo: offset from subthreshold level shifts

The first regulator took V0 from a PMOS source follower on vctrl plus an NMOS diode drop in the feedback path, both in weak inversion so that the follower stayed below vdd at vhi. Their Vgs fell by about 60 mV at ss_hot and rose at ff_cold, so at vctrl 0.45 V and 1 mA vreg was 0.47 V at ss_hot and 0.63 V at ff_cold against 0.57 V at tt, the wrong way round for a slow line. We now buffer vctrl with a unity follower and take V0 from an NMOS diode at the bias unit's current density, which sits near its zero-temperature-coefficient point (0.357 to 0.373 V over the corners). The unloaded window now agrees within about 25 mV at every corner.
