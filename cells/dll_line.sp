* dll_line
.subckt dll_line gp gn b0 b1 r0 r1 r2 r3 r4 r5 r6 r7 r8 d0 d8 vreg vdd vss

* first stages
* The gate's VDD edges drive a stage of their own, so the stage that makes tap 0's input is fed by vreg edges
* as the one that makes tap 8 is. With the gate on the leading stage itself, tap 0 rose 1.7 ps slower than tap
* 8, and with it on the first stage the restorers that time from the tap crossing left d0 0.52 ps behind d8
* at ss_hot.
xpre gp gn prep pren b0 b1 vreg vss dll_stage
xzpre prep pren vdd vss dll_tapload
xbpre prep pren vdd vss dll_tapload
xfirst pren prep firstp firstn b0 b1 vreg vss dll_stage

* restorer loads, as on tap 7
xzfirst firstp firstn vdd vss dll_tapload
xbfirst firstp firstn vdd vss dll_tapload

* lead stage
xs0 firstn firstp tap0p tap0n b0 b1 vreg vss dll_stage

* line stages
xs1 tap0p tap0n tap1p tap1n b0 b1 vreg vss dll_stage
xs2 tap1p tap1n tap2p tap2n b0 b1 vreg vss dll_stage
xs3 tap2p tap2n tap3p tap3n b0 b1 vreg vss dll_stage
xs4 tap3p tap3n tap4p tap4n b0 b1 vreg vss dll_stage
xs5 tap4p tap4n tap5p tap5n b0 b1 vreg vss dll_stage
xs6 tap5p tap5n tap6p tap6n b0 b1 vreg vss dll_stage
xs7 tap6p tap6n tap7p tap7n b0 b1 vreg vss dll_stage
xs8 tap7p tap7n tap8p tap8n b0 b1 vreg vss dll_stage

* dummy stage
xdummy tap8p tap8n dump dumn b0 b1 vreg vss dll_stage

* dummy output load
* The dummy's outputs see a stage input and two restorer inputs, as every tap does, so its Miller load on
* tap 8 matches the load that stage 1 puts on tap 0. Bare gates of the input devices do not, because the
* restorer's input pair sees its tail and drains move with the tap.
xldum dump dumn vdd vss dll_tapload
xlbum dump dumn vdd vss dll_tapload
Nlpp dlop dump vreg vreg pmos_slvt l=40n nfin=2 $ 2 fins: the next stage's input device
Nlnp dlop dump vss vss nmos_slvt l=40n nfin=2 $ 2 fins: the next stage's input device
Nlpn dlon dumn vreg vreg pmos_slvt l=40n nfin=2 $ 2 fins: the next stage's input device
Nlnn dlon dumn vss vss nmos_slvt l=40n nfin=2 $ 2 fins: the next stage's input device

* detector restorers
* Taps 0 and 8 feed the PFD and the early/late flop through their own restorers, which nothing else loads.
xd0 tap0p tap0n d0 vreg vdd vss dll_tapbuf
xd8 tap8p tap8n d8 vreg vdd vss dll_tapbuf

* detector restorer loads on taps 1 to 7
* The restorer's input half, not bare gates, because the input's Miller charge follows the swing of its drains.
* In place of a whole restorer it moved a tap crossing by 1.5 fs at most, where leaving the restorer out
* moved it by 0.6 to 1.2 ps.
xz1 tap1n tap1p vdd vss dll_tapload
xz2 tap2p tap2n vdd vss dll_tapload
xz3 tap3n tap3p vdd vss dll_tapload
xz4 tap4p tap4n vdd vss dll_tapload
xz5 tap5n tap5p vdd vss dll_tapload
xz6 tap6p tap6n vdd vss dll_tapload
xz7 tap7n tap7p vdd vss dll_tapload

* output restorers
* Odd stages invert, so their restorers take the complement and every restored tap rises k/8 of the
* line delay after r0. r8 drives no phase and stands in for the output restorer on tap 8, and the parent
* loads it like r0 to r7.
xb0 tap0p tap0n r0 vreg vdd vss dll_tapbuf
xb1 tap1n tap1p r1 vreg vdd vss dll_tapbuf
xb2 tap2p tap2n r2 vreg vdd vss dll_tapbuf
xb3 tap3n tap3p r3 vreg vdd vss dll_tapbuf
xb4 tap4p tap4n r4 vreg vdd vss dll_tapbuf
xb5 tap5n tap5p r5 vreg vdd vss dll_tapbuf
xb6 tap6p tap6n r6 vreg vdd vss dll_tapbuf
xb7 tap7n tap7p r7 vreg vdd vss dll_tapbuf
xb8 tap8p tap8n r8 vreg vdd vss dll_tapbuf

* wire loads
Cwgp gp vss {0.15f*wire_scale}
Cwgn gn vss {0.15f*wire_scale}
Cwb0 b0 vss {0.15f*wire_scale}
Cwb1 b1 vss {0.15f*wire_scale}
Cwvreg vreg vss {0.15f*wire_scale}
Cwvdd vdd vss {0.15f*wire_scale}
Cwprep prep vss {0.15f*wire_scale}
Cwpren pren vss {0.15f*wire_scale}
Cwfirstp firstp vss {0.15f*wire_scale}
Cwfirstn firstn vss {0.15f*wire_scale}
Cwtap0p tap0p vss {0.15f*wire_scale}
Cwtap0n tap0n vss {0.15f*wire_scale}
Cwtap1p tap1p vss {0.15f*wire_scale}
Cwtap1n tap1n vss {0.15f*wire_scale}
Cwtap2p tap2p vss {0.15f*wire_scale}
Cwtap2n tap2n vss {0.15f*wire_scale}
Cwtap3p tap3p vss {0.15f*wire_scale}
Cwtap3n tap3n vss {0.15f*wire_scale}
Cwtap4p tap4p vss {0.15f*wire_scale}
Cwtap4n tap4n vss {0.15f*wire_scale}
Cwtap5p tap5p vss {0.15f*wire_scale}
Cwtap5n tap5n vss {0.15f*wire_scale}
Cwtap6p tap6p vss {0.15f*wire_scale}
Cwtap6n tap6n vss {0.15f*wire_scale}
Cwtap7p tap7p vss {0.15f*wire_scale}
Cwtap7n tap7n vss {0.15f*wire_scale}
Cwtap8p tap8p vss {0.15f*wire_scale}
Cwtap8n tap8n vss {0.15f*wire_scale}
Cwdump dump vss {0.15f*wire_scale}
Cwdumn dumn vss {0.15f*wire_scale}
Cwdlop dlop vss {0.15f*wire_scale}
Cwdlon dlon vss {0.15f*wire_scale}
Cwr0 r0 vss {1f*wire_scale}
Cwr1 r1 vss {1f*wire_scale}
Cwr2 r2 vss {1f*wire_scale}
Cwr3 r3 vss {1f*wire_scale}
Cwr4 r4 vss {1f*wire_scale}
Cwr5 r5 vss {1f*wire_scale}
Cwr6 r6 vss {1f*wire_scale}
Cwr7 r7 vss {1f*wire_scale}
Cwr8 r8 vss {1f*wire_scale}

* d0 and d8 cross to the PFD
Cwd0 d0 vss {1f*wire_scale}
Cwd8 d8 vss {1f*wire_scale}
.ends dll_line

* routes from the detector restorers to the early/late flop
* Each restorer reaches the flop over a wire of its own beside its route to the PFD, so the flop reads e0 and
* e8 behind their own resistance and a slip on one route moves the flop's zero and not the PFD's. The flop
* sits beside the PFD, so each route is as long as the restorer's route to the PFD, 1 fF or about 5.4 um of
* M2 (46 ohm and 0.185 fF per um, the M2 figures of the OpenROAD flow's ASAP7 platform), drawn as a pi of
* 248 ohm and twice 0.5 fF.
.subckt dll_flop_routes d0 d8 e0 e8 vss
Rw0 d0 e0 {248*res_scale*wire_scale}
Cw0a d0 vss {0.5f*wire_scale}
Cw0b e0 vss {0.5f*wire_scale}
Rw8 d8 e8 {248*res_scale*wire_scale}
Cw8a d8 vss {0.5f*wire_scale}
Cw8b e8 vss {0.5f*wire_scale}
.ends dll_flop_routes
