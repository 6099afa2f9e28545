* dll_earlylate dev testbench: skew threshold by bisection, decision for large skews, power
* Run from a folder that holds header.sp (corner), kit.sp (asap7sc7p5t_28_R.sp with the device
* names given an N for OSDI) and .spiceinit.
.include header.sp
.include kit.sp
.include ../../cells/dll_earlylate.sp

.param fin=4e9 per={1/fin} skew=0 tstart=100p

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* taps through kit buffers, skew > 0 means t8 later than t0
Vt0 t0s 0 PULSE(0 {vdd} {tstart} 10p 10p {per/2-10p} {per})
Vt8 t8s 0 PULSE(0 {vdd} {tstart+skew} 10p 10p {per/2-10p} {per})
xbt0 0 vdrv t0s t0 BUFx2_ASAP7_75t_R
xbt8 0 vdrv t8s t8 BUFx2_ASAP7_75t_R

xel t0 t8 q vdd 0 dll_earlylate

* logic input and wire
Cq q 0 {0.5f*cap_scale}

.options method=trap
.control
set num_threads=1
set noaskquit

* q before the fourth t0 edge, after three decisions
alterparam skew = -10e-12
reset
tran 0.5p 1000p 0 0.5p uic
meas tran qlo find v(q) at=950p
echo el_q_t8_early_v = $&qlo
alterparam skew = 10e-12
reset
tran 0.5p 1000p 0 0.5p uic
meas tran qhi find v(q) at=950p
echo el_q_t8_late_v = $&qhi

* bisection on the skew, bounds kept as shell variables because every run opens a new plot
set lo = -10e-12
set hi = 10e-12
repeat 12
  let mid = 0.5*($lo + $hi)
  set midv = $&mid
  alterparam skew = $midv
  reset
  tran 0.5p 1000p 0 0.5p uic
  meas tran qm find v(q) at=950p
  if qm > 0.5*vdd[length(vdd)-1]
    set lo = $midv
  else
    set hi = $midv
  end
end
let thr = 0.5*($lo + $hi)*1e12
echo el_threshold_ps = $&thr

* clock to q and power at zero skew plus 5 ps
alterparam skew = 5e-12
reset
tran 0.5p 1000p 0 0.5p uic
meas tran iavg avg i(vdd) from=350p to=850p
let pw = -iavg*vdd[length(vdd)-1]*1e6
echo el_power_uw = $&pw
quit
.endc
.end
