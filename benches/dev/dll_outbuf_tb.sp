* dll_outbuf dev testbench: delay, edges and swing into 10 fF in both modes, power
.include header.sp
.include kit.sp
.include ../../cells/dll_outbuf.sp

.param fin=4e9 per={1/fin} byp=0

* supplies, the buffer on its own source
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* interpolator edge and receiver clock through kit buffers, the idle input at another rate
Vin in0 0 PULSE(0 {vdd} 20p 10p 10p {per/2-10p} {per})
Vck ck0 0 PULSE(0 {vdd} 37p 10p 10p {0.61*per-10p} {1.22*per})
Vby by0 0 {byp*vdd}
xbin 0 vdrv in0 in BUFx2_ASAP7_75t_R
xbck 0 vdrv ck0 clk BUFx2_ASAP7_75t_R
xbby 0 vdrv by0 bypass BUFx2_ASAP7_75t_R

xout in clk bypass out vdd 0 dll_outbuf

* macro pin load
Cout out 0 {10f*cap_scale}

.options method=trap
.control
set num_threads=1
set noaskquit
foreach b 0 1
  alterparam byp = $b
  reset
  tran 0.5p 4n 0 0.5p
  meas tran vsup find v(vdd) at=1n
  let v10 = 0.1*vsup
  let v20 = 0.2*vsup
  let v50 = 0.5*vsup
  let v80 = 0.8*vsup
  let v90 = 0.9*vsup
  if $b = 0
    meas tran tdr trig v(in) val=$&v50 rise=6 targ v(out) val=$&v50 rise=6
    meas tran tdf trig v(in) val=$&v50 fall=6 targ v(out) val=$&v50 fall=6
  else
    meas tran tdr trig v(clk) val=$&v50 rise=5 targ v(out) val=$&v50 rise=5
    meas tran tdf trig v(clk) val=$&v50 fall=5 targ v(out) val=$&v50 fall=5
  end
  meas tran tr28 trig v(out) val=$&v20 rise=5 targ v(out) val=$&v80 rise=5
  meas tran tf82 trig v(out) val=$&v80 fall=5 targ v(out) val=$&v20 fall=5
  meas tran tr19 trig v(out) val=$&v10 rise=5 targ v(out) val=$&v90 rise=5
  meas tran tf91 trig v(out) val=$&v90 fall=5 targ v(out) val=$&v10 fall=5
  meas tran tp1 when v(out)=$&v50 rise=4
  meas tran tp2 when v(out)=$&v50 rise=12
  meas tran vmax max v(out) from=1n to=4n
  meas tran vmin min v(out) from=1n to=4n
  let period_ps = (tp2-tp1)/8*1e12
  let d_rise = tdr*1e12
  let d_fall = tdf*1e12
  let r28 = tr28*1e12
  let f82 = tf82*1e12
  let r19 = tr19*1e12
  let f91 = tf91*1e12
  let top_mv = (vsup-vmax)*1e3
  let bottom_mv = vmin*1e3
  echo outbuf_byp{$b}_delay_rise_ps = $&d_rise
  echo outbuf_byp{$b}_delay_fall_ps = $&d_fall
  echo outbuf_byp{$b}_rise_20_80_ps = $&r28
  echo outbuf_byp{$b}_fall_80_20_ps = $&f82
  echo outbuf_byp{$b}_rise_10_90_ps = $&r19
  echo outbuf_byp{$b}_fall_90_10_ps = $&f91
  echo outbuf_byp{$b}_period_ps = $&period_ps
  echo outbuf_byp{$b}_top_gap_mv = $&top_mv
  echo outbuf_byp{$b}_bottom_gap_mv = $&bottom_mv
  if $b = 0
    meas tran iavg avg i(vdd) from=1n to=3n
    let pw = -iavg*vsup*1e6
    echo outbuf_power_uw = $&pw
  end
end
quit
.endc
.end
