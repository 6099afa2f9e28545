* dll_ldo dev testbench: window, icp, quiescent current, load steps and vctrl response
.include header.sp
.include kit.sp
.include ../../cells/dll_bias.sp
.include ../../cells/dll_ldo.sp

.param vc=0.32 iload=50u rbase=1e9 rstep=1.65k tstep=3n trel=9n
.param vsw={vdd}

* supplies, the regulator on its own source so its current can be read
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* filter voltage through the filter's own capacitor
Vc vcsrc 0 {vc} AC 1
Rc vcsrc vctrl 1k
Cf vctrl 0 {150f*cap_scale}

* pump mirror diode at icp
Nicpd icpd icpd vdd vdd pmos_lvt l=40n nfin=4
Vicp icpd icp 0

xbias nbias vlo vmid vhi vpre 0 0 vdd 0 dll_bias
xldo vctrl vreg icp 0 0 nbias vddl 0 dll_ldo
Cwvreg vreg 0 {2f*wire_scale}
Cwnbias nbias 0 {2f*wire_scale}

* static load for the window table, a mirror so that the operating point stays well behaved
Iref vdd lref {iload}
Nlref lref lref 0 0 nmos_lvt l=40n nfin=24
Nload lmeas lref 0 0 nmos_lvt l=40n nfin=24
Vload vreg lmeas 0

* resistive load, a fixed base and a step switched by a kit buffer
Rbase vreg 0 {rbase}
Vsw swsrc 0 PWL(0 0 {tstep} 0 {tstep+10p} {vsw} {trel} {vsw} {trel+10p} 0)
xbsw 0 vdd swsrc swg BUFx2_ASAP7_75t_R
Nsw swd swg 0 0 nmos_slvt l=20n nfin=16
Rstep vreg swm {rstep}
Vstep swm swd 0

.options method=trap rshunt=1e12
.control
set num_threads=1
set noaskquit

* window and icp at 50 and 250 uA
foreach il 50u 250u
  alterparam iload = $il
  reset
  dc Vc 0.2 0.45 0.05
  let vcv = v(vctrl)
  let icp_ua = i(Vicp)*1e6
  let iq = -i(Vddl)*1e6
  let k = 0
  while k < 6
    let vck = vcv[k]*1000
    let vrk = v(vreg)[k]
    let ick = icp_ua[k]
    let iqk = iq[k]
    let ilk = i(Vload)[k]*1e6
    if $il = 50u
      echo "vreg_50ua_vc$&vck = $&vrk"
      echo "icp_ua_50ua_vc$&vck = $&ick"
      echo "supply_ua_50ua_vc$&vck = $&iqk"
      echo "load_ua_50ua_vc$&vck = $&ilk"
    else
      echo "vreg_250ua_vc$&vck = $&vrk"
      echo "icp_ua_250ua_vc$&vck = $&ick"
      echo "supply_ua_250ua_vc$&vck = $&iqk"
      echo "load_ua_250ua_vc$&vck = $&ilk"
    end
    let k = k + 1
  end
  destroy all
end

* static load regulation at vctrl 0.32 V
foreach il 0 50u 300u
  alterparam iload = $il
  reset
  op
  let v = v(vreg)
  let iq = -i(Vddl)*1e6
  let il = i(Vload)*1e6
  echo "load_ua_$il = $&il"
  if $il = 0
    let pq = iq*$&vdd
    echo "vreg_noload = $&v"
    echo "iq_ua_noload = $&iq"
    echo "pq_uw_noload = $&pq"
  end
  if $il = 50u
    set vr50 = $&v
    echo "vreg_50ua = $&v"
  end
  if $il = 300u
    let dvr = ($vr50 - v)*1000
    echo "vreg_300ua = $&v"
    echo "load_reg_mv_50_300 = $&dvr"
  end
  destroy all
end
alterparam iload = 0
reset

* load steps
* case 0 is the full 0 to 250 uA step, cases 1 to 3 are 25 uA steps on 0, 100 and 300 uA.
foreach case 0 1 2 3
  if $case = 0
    alterparam rbase = 1e9
    alterparam rstep = 1.65k
  end
  if $case = 1
    alterparam rbase = 1e9
    alterparam rstep = 20k
  end
  if $case = 2
    alterparam rbase = 5k
    alterparam rstep = 20k
  end
  if $case = 3
    alterparam rbase = 1.65k
    alterparam rstep = 20k
  end
  reset
  tran 2p 15n 0 5p
  let tend = time[length(time)-1]
  if tend < 14.9n
    echo "Error: transient stopped at $&tend"
    quit 1
  end
  meas tran v_before avg v(vreg) from=2n to=2.95n
  meas tran v_on avg v(vreg) from=8.5n to=8.95n
  meas tran v_off avg v(vreg) from=14.5n to=14.95n
  meas tran v_min min v(vreg) from=3n to=8.9n
  meas tran v_max max v(vreg) from=9n to=14.9n
  meas tran i_on avg i(Vstep) from=8.5n to=8.95n
  let droop = (v_before - v_min)*1000
  let kick = (v_max - v_on)*1000
  let step_ua = i_on*1e6

  * settling to 3 mV of the final value, after the step and after the release
  let err = abs(v(vreg) - v_on)
  let errb = abs(v(vreg) - v_off)
  let n = length(time)
  let k = 0
  let ts_on = 0
  let ts_off = 0
  while k < n
    if time[k] > 3n
      if time[k] < 9n
        if err[k] > 3m
          let ts_on = time[k] - 3n
        end
      else
        if errb[k] > 3m
          let ts_off = time[k] - 9n
        end
      end
    end
    let k = k + 1
  end
  let ts_on_ns = ts_on*1e9
  let ts_off_ns = ts_off*1e9

  * ringing, the first overshoot past the final value after the step
  meas tran v_rmax max v(vreg) from=3.5n to=8.9n
  let ring_mv = (v_rmax - v_on)*1000
  echo "step_ua_$case = $&step_ua"
  echo "droop_mv_$case = $&droop"
  echo "settle_ns_$case = $&ts_on_ns"
  echo "ring_mv_$case = $&ring_mv"
  echo "release_kick_mv_$case = $&kick"
  echo "release_settle_ns_$case = $&ts_off_ns"
  wrdata step$case v(vreg) v(xldo.gate) v(xldo.x)
  destroy all
end

* closed-loop vctrl to vreg at the 100 and 300 uA bases
alterparam rbase = 5k
alterparam rstep = 1e9
reset
ac dec 20 1e5 2e10
let mag = abs(v(vreg))
let g0 = mag[0]
let gpk = vecmax(mag)
let peak_db = 20*log10(gpk/g0)
let g3 = g0*0.707
meas ac f3db when mag=g3 fall=1
let bw = f3db/1e6
echo "acgain_100ua = $&g0"
echo "peaking_db_100ua = $&peak_db"
echo "bw_mhz_100ua = $&bw"
destroy all
alterparam rbase = 1.65k
reset
ac dec 20 1e5 2e10
let mag = abs(v(vreg))
let g0 = mag[0]
let gpk = vecmax(mag)
let peak_db = 20*log10(gpk/g0)
let g3 = g0*0.707
meas ac f3db when mag=g3 fall=1
let bw = f3db/1e6
echo "acgain_300ua = $&g0"
echo "peaking_db_300ua = $&peak_db"
echo "bw_mhz_300ua = $&bw"
quit
.endc
.end
