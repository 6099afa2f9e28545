* dll_ldo dev testbench: vreg and icp over the window, quiescent current and closed-loop response
.include header.sp
.include kit.sp
.include ../../cells/dll_bias.sp
.include ../../cells/dll_ldo.sp

.param vc=0.32 rload=1e9 fin=4e9 tstart=3n tstep=9n
.param per={1/fin}

* supplies, the regulator on its own source so its current can be read
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* filter voltage through the filter's own capacitor, small step at tstep for the loop check
Vc vcsrc 0 PWL(0 {vc} {tstep} {vc} {tstep+20p} {vc+0.02}) AC 1
Rc vcsrc vctrl 1k
Cf vctrl 0 {150f*cap_scale}

* pump mirror diode at icp
Nicpd icpd icpd vdd vdd pmos_lvt l=40n nfin=4
Vicp icpd icp 0

xbias nbias vlo vmid vhi vpre 0 0 vdd 0 dll_bias
xldo vctrl vreg icp 0 0 nbias vddl 0 dll_ldo
Cwvreg vreg 0 {2f*wire_scale}
Cwnbias nbias 0 {2f*wire_scale}

* DC load for the table, 1 mA at 0.5 V when loaded
Rload vreg 0 {rload}


.options method=trap
.control
set num_threads=1
set noaskquit

* window table, unloaded and with 500 ohm
foreach case 0 1
  if $case = 0
    alterparam rload = 1e9
  else
    alterparam rload = 500
  end
  reset
  dc Vc 0.2 0.45 0.05
  let vc = v(vctrl)
  let icp_ua = i(Vicp)*1e6
  let k = 0
  while k < 6
    let vck = vc[k]*1000
    let vrk = v(vreg)[k]
    let ick = icp_ua[k]
    let ild = v(vreg)[k]/500*1000
    if $case = 0
      echo "vreg_noload_vc$&vck = $&vrk"
      echo "icp_ua_noload_vc$&vck = $&ick"
    else
      echo "vreg_1ma_vc$&vck = $&vrk"
      echo "icp_ua_1ma_vc$&vck = $&ick"
    end
    if $case = 1
      echo "iload_ma_vc$&vck = $&ild"
    end
    let k = k + 1
  end
  if $case = 0
    let iq = -i(Vddl)*1e6
    let iq3 = iq[2]
    let pq = iq3*$&vdd
    echo "iq_ua_vc300 = $&iq3"
    echo "pq_uw_vc300 = $&pq"
  end
  destroy all
end

* closed-loop vctrl to vreg, unloaded and at 1 mA
foreach case 0 1
  if $case = 0
    alterparam rload = 1e9
  else
    alterparam rload = 500
  end
  reset
  ac dec 20 1e5 2e10
  let mag = abs(v(vreg))
  let g0 = mag[0]
  let gpk = vecmax(mag)
  let peak_db = 20*log10(gpk/g0)
  let g3 = g0*0.707
  meas ac f3db when mag=$&g3 fall=1
  let bw = f3db/1e6
  echo "acgain_load$case = $&g0"
  echo "peaking_db_load$case = $&peak_db"
  echo "bw_mhz_load$case = $&bw"
  destroy all
end
quit
.endc
.end
