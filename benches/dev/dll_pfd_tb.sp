* dll_pfd dev testbench: pulse widths against phase error, reset overlap, refen retiming, force-up, disable
* Run from a folder that holds header.sp (corner), kit.sp (asap7sc7p5t_28_R.sp with the device
* names given an N for OSDI) and .spiceinit.
.include header.sp
.include kit.sp
.include ../../cells/dll_pfd.sp

.param fin=4e9 per={1/fin} err=0 t0=100p tstop=1120p
.param ten=300p trefen=420p tfu_on=1150p tfu_off=1400p tfu2=1600p ten_off=1700p

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* ref and fb through kit buffers, err > 0 means fb later than ref
Vref refs 0 PULSE(0 {vdd} {t0} 10p 10p {per/2-10p} {per})
Vfb fbs 0 PULSE(0 {vdd} {t0+err} 10p 10p {per/2-10p} {per})
xbref 0 vdrv refs ref BUFx2_ASAP7_75t_R
xbfb 0 vdrv fbs fb BUFx2_ASAP7_75t_R

* slow controls through a 1k source resistance, refen rises while ref is high
* The kit buffers here made the run 15 times slower and add nothing to these static inputs.
Ven ens 0 PWL(0 0 {ten} 0 {ten+10p} {vdd} {ten_off} {vdd} {ten_off+10p} 0)
Vrefen refens 0 PWL(0 0 {trefen} 0 {trefen+10p} {vdd})
Vfu fus 0 PWL(0 0 {tfu_on} 0 {tfu_on+10p} {vdd} {tfu_off} {vdd} {tfu_off+10p} 0 {tfu2} 0 {tfu2+10p} {vdd})
Ren ens en {1k*res_scale}
Rrefen refens refen {1k*res_scale}
Rfu fus fu {1k*res_scale}

xpfd ref fb en refen fu up upb dn dnb vdd 0 dll_pfd

* pump steering gates and wire
Cup up 0 {1.2f*cap_scale}
Cupb upb 0 {1.2f*cap_scale}
Cdn dn 0 {1.2f*cap_scale}
Cdnb dnb 0 {1.2f*cap_scale}

.options method=trap
.control
set num_threads=1
set noaskquit
let errs = vector(7)
compose errs values (-20e-12) (-5e-12) (-1e-12) 0 1e-12 5e-12 20e-12
set worst = 0
let k = 0
while k < 7
  let e = errs[k]
  alterparam err = $&e
  reset
  tran 0.5p 1120p 0 0.5p uic
  let vh = 0.5*vdd[length(vdd)-1]

* fourth opened cycle, ref edge near 865 ps
  meas tran tur when v(up)=vh rise=1 td=800p
  meas tran tuf when v(up)=vh fall=1 td=800p
  meas tran tdr when v(dn)=vh rise=1 td=800p
  meas tran tdf when v(dn)=vh fall=1 td=800p
  let wu = (tuf-tur)*1e12
  let wd = (tdf-tdr)*1e12
  let ov = (min(tuf, tdf) - max(tur, tdr))*1e12
  let ep = e*1e12
  echo err_ps $&ep up_width_ps $&wu dn_width_ps $&wd overlap_ps $&ov
  if ov > $worst
    set worst = $&ov
  end

  if k = 3
* crossing alignment of the complementary outputs
    meas tran tubf when v(upb)=vh fall=1 td=800p
    meas tran tubr when v(upb)=vh rise=1 td=800p
    meas tran tdbf when v(dnb)=vh fall=1 td=800p
    meas tran tdbr when v(dnb)=vh rise=1 td=800p
    let sk1 = (tubf-tur)*1e12
    let sk2 = (tubr-tuf)*1e12
    let sk3 = (tdbf-tdr)*1e12
    let sk4 = (tdbr-tdf)*1e12
    echo pfd_up_cross_skew_rise_ps = $&sk1
    echo pfd_up_cross_skew_fall_ps = $&sk2
    echo pfd_dn_cross_skew_rise_ps = $&sk3
    echo pfd_dn_cross_skew_fall_ps = $&sk4
    echo pfd_overlap_zero_ps = $&ov

* power over one cycle of steady comparison
    meas tran iavg avg i(vdd) from=860p to=1110p
    let pw = -iavg*vdd[length(vdd)-1]*1e6
    echo pfd_power_uw = $&pw

* refen rose near 430 ps while ref was high, the first UP must come from the ref edge near 615 ps
    meas tran tfirst when v(up)=vh rise=1
    let tf1 = tfirst*1e12
    echo pfd_first_up_ps = $&tf1
  end
  let k = k + 1
end
echo pfd_overlap_max_ps = $worst

* force-up, release, force-up again, then disable while forced
alterparam err = 0
reset
tran 0.5p 1800p 0 0.5p uic
let vh = 0.5*vdd[length(vdd)-1]
meas tran vfuup find v(up) at=1350p
meas tran vfudn find v(dn) at=1350p
meas tran vrelup find v(up) at=1500p
meas tran tenf when v(en)=vh fall=1
meas tran tenup when v(up)=vh fall=1 td=1690p
meas tran voffup find v(up) at=1780p
meas tran voffdn find v(dn) at=1780p
let offd = (tenup-tenf)*1e12
echo pfd_fu_up_v = $&vfuup
echo pfd_fu_dn_v = $&vfudn
echo pfd_fu_released_up_v = $&vrelup
echo pfd_off_delay_ps = $&offd
echo pfd_off_up_v = $&voffup
echo pfd_off_dn_v = $&voffdn
quit
.endc
.end
