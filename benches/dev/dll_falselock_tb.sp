* dll_falselock dev testbench: fl and fu against line delay at 4 GHz, power
* Run from a folder that holds header.sp (corner), kit.sp (asap7sc7p5t_28_R.sp with the device
* names given an N for OSDI) and .spiceinit.
.include header.sp
.include kit.sp
.include ../../cells/dll_falselock.sp

.param fin=4e9 per={1/fin} dline={1.0/fin} tstart=50p fuen=1

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* taps D/8 apart, the two sampled ones through kit buffers
Vt1 t1s 0 PULSE(0 {vdd} {tstart+1*dline/8} 10p 10p {per/2-10p} {per})
Vt2 t2 0 PULSE(0 {vdd} {tstart+2*dline/8} 10p 10p {per/2-10p} {per})
Vt3 t3 0 PULSE(0 {vdd} {tstart+3*dline/8} 10p 10p {per/2-10p} {per})
Vt4 t4s 0 PULSE(0 {vdd} {tstart+4*dline/8} 10p 10p {per/2-10p} {per})
Vt5 t5 0 PULSE(0 {vdd} {tstart+5*dline/8} 10p 10p {per/2-10p} {per})
Vt6 t6 0 PULSE(0 {vdd} {tstart+6*dline/8} 10p 10p {per/2-10p} {per})
Vt7 t7 0 PULSE(0 {vdd} {tstart+7*dline/8} 10p 10p {per/2-10p} {per})
xbt1 0 vdrv t1s t1 BUFx2_ASAP7_75t_R
xbt4 0 vdrv t4s t4 BUFx2_ASAP7_75t_R
Vfuen fuens 0 {fuen*vdd}
Rfuen fuens fu_en {1k*res_scale}

xfl t1 t2 t3 t4 t5 t6 t7 fu_en fl fu vdd 0 dll_falselock

* logic input, PFD force-up gates and wire
Cfl fl 0 {0.5f*cap_scale}
Cfu fu 0 {0.8f*cap_scale}

.options method=trap
.control
set num_threads=1
set noaskquit
let ratios = vector(6)
compose ratios values 0.8 1.0 1.2 1.4 1.6 1.9
let k = 0
set nbad = 0
while k < 6
  let r = ratios[k]
  let dl = r/4e9
  alterparam dline = $&dl
  reset
  tran 0.5p 1500p 0 0.5p uic
  let vh = 0.5*vdd[length(vdd)-1]
* fl after the third and the fourth sample must agree
  meas tran fl3 find v(fl) at=1200p
  meas tran fl4 find v(fl) at=1450p
  meas tran fu4 find v(fu) at=1450p
  let want = 0
  if r > 1.5
    let want = 1
  end
  let got = 0
  if fl4 > vh
    let got = 1
  end
  let steady = 1
  if abs(fl4-fl3) > vh
    let steady = 0
  end
  let bad = $nbad
  if got <> want
    let bad = bad + 1
  end
  if steady = 0
    let bad = bad + 1
  end
  set nbad = $&bad
  echo d_over_t $&r fl_v $&fl4 fl_prev_v $&fl3 fu_v $&fu4
  if k = 4
    meas tran iavg avg i(vdd) from=950p to=1450p
    let pw = -iavg*vdd[length(vdd)-1]*1e6
    echo fl_power_uw = $&pw
  end
  let k = k + 1
end
echo fl_bad_cases = $nbad

* threshold of the line delay, bisection between 1.2T and 1.8T
set lo = 1.2
set hi = 1.8
repeat 8
  let mid = 0.5*($lo + $hi)
  set midv = $&mid
  let dl = mid/4e9
  alterparam dline = $&dl
  reset
  tran 0.5p 1500p 0 0.5p uic
  meas tran flm find v(fl) at=1450p
  if flm > 0.5*vdd[length(vdd)-1]
    set hi = $midv
  else
    set lo = $midv
  end
end
let thr = 0.5*($lo + $hi)
echo fl_threshold_d_over_t = $&thr

* fu_en low must hold fu low with fl set
alterparam fuen = 0
alterparam dline = 4.75e-10
reset
tran 0.5p 1000p 0 0.5p uic
meas tran flx find v(fl) at=950p
meas tran fux find v(fu) at=950p
echo fl_with_fu_en_low_v = $&flx
echo fu_with_fu_en_low_v = $&fux
quit
.endc
.end
