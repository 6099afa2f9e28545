* dll_inbuf dev testbench: delay, gp/gn crossing skew and power with the gate open, then line_en swept
* over the input period, with a bisection onto the flop's decision point, checking first and last pulses
.include header.sp
.include kit.sp
.include ../../cells/dll_inbuf.sp
.include ../../cells/dll_div8.sp
.include ../../cells/dll_outbuf.sp

.param fin=4e9 per={1/fin} ton=20p toff=1 pen=1

* supplies, the receiver on its own source
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vld vld 0 {vdd}

* fabric clock and controls through kit buffers
Vck ck0 0 PULSE(0 {vdd} 20p 10p 10p {per/2-10p} {per})
Vle le0 0 PWL(0 0 {ton} 0 {ton+10p} {vdd} {toff} {vdd} {toff+10p} 0)
Vpe pe0 0 {pen*vdd}
xbck 0 vdrv ck0 clk_in BUFx2_ASAP7_75t_R
xble 0 vdrv le0 line_en BUFx2_ASAP7_75t_R
xbpe 0 vdrv pe0 pfd_en BUFx2_ASAP7_75t_R

xrx clk_in line_en pfd_en gp gn clk refen vdd 0 dll_inbuf

* clk fans out to the divider and the bypass leg of the output buffer
xdiv clk q vld 0 dll_div8
xob 0 clk vld clk_out vld 0 dll_outbuf
Cq q 0 {3f*cap_scale}
Cob clk_out 0 {10f*cap_scale}
Cwclk clk 0 {0.5f*wire_scale}

* lead stage inputs and the PFD enable input
Cgp gp 0 {2f*cap_scale}
Cgn gn 0 {2f*cap_scale}
Cre refen 0 {1f*cap_scale}

* the divider's dynamic nodes have no dc solution, so every run starts from zero with uic
.options method=trap
.control
set num_threads=1
set noaskquit
set numdgt = 12
set s_nbad = 0
set s_nruns = 0
set s_wmin = 1
set s_wmax = 0
set s_latmax = 0
foreach f 4e9 3e9
  alterparam fin = $f
  destroy all
  let tper = 1/$f

* gate open from the start, steady figures
  alterparam ton = 20p
  alterparam toff = 1
  reset
  let tstop = 12*tper
  tran 1p $&tstop 0 1p uic
  meas tran vsup find v(vdd) at=$&tstop
  let vh = 0.5*vsup
  let t8 = 8*tper
  meas tran tckr when v(clk_in)=$&vh rise=1 td=$&t8
  meas tran tckf when v(clk_in)=$&vh fall=1 td=$&t8
  meas tran tclk when v(clk)=$&vh rise=1 td=$&t8
  meas tran tgpr when v(gp)=$&vh rise=1 td=$&t8
  meas tran tgnf when v(gn)=$&vh fall=1 td=$&t8
  meas tran tgpf when v(gp)=$&vh fall=1 td=$&tgpr
  meas tran tgnr when v(gn)=$&vh rise=1 td=$&tgpr
  meas tran tx1 when v(gp)=v(gn) rise=1 td=$&t8
  meas tran tx2 when v(gp)=v(gn) fall=1 td=$&tx1
  meas tran vx1 find v(gp) at=$&tx1
  meas tran vx2 find v(gp) at=$&tx2
  let skew_r = (tgpr-tgnf)*1e12
  let skew_f = (tgpf-tgnr)*1e12
  let vx1_mv = (vx1-vh)*1e3
  let vx2_mv = (vx2-vh)*1e3
  let d_ck = (tclk-tckr)*1e12
  let d_r = (tgpr-tckr)*1e12
  let d_f = (tgpf-tckf)*1e12
  let wgp = tgpf-tgpr
  let duty = wgp/tper
  echo inbuf_f{$f}_delay_clkin_clk_ps = $&d_ck
  echo inbuf_f{$f}_delay_clkin_gp_rise_ps = $&d_r
  echo inbuf_f{$f}_delay_clkin_gp_fall_ps = $&d_f
  echo inbuf_f{$f}_skew_gp_rise_gn_fall_ps = $&skew_r
  echo inbuf_f{$f}_skew_gp_fall_gn_rise_ps = $&skew_f
  echo inbuf_f{$f}_cross_rise_offset_mv = $&vx1_mv
  echo inbuf_f{$f}_cross_fall_offset_mv = $&vx2_mv
  echo inbuf_f{$f}_gp_duty = $&duty
  let tend = tgpr+4*tper
  meas tran iavg avg i(vdd) from=$&tgpr to=$&tend
  let pw = -iavg*vsup*1e6
  echo inbuf_f{$f}_power_uw = $&pw
  meas tran vre find v(refen) at=$&tstop
  let vre_mv = vre*1e3
  echo inbuf_f{$f}_refen_open_mv = $&vre_mv

* line_en swept over one period, then bisected onto the flop's decision point. The flop powers up open
* and shuts at the first falling edge, so pulses are counted from the second period. Plots are dropped
* between runs, so the loop state is kept in shell variables.
  set s_vsup = "$&vsup"
  set s_wgp = "$&wgp"
  set s_lo = 0
  set s_hi = 0
  set s_prevr50 = 0
  set s_lor50 = 0
  set s_k = 0
  repeat 20
    let tper = 1/$f
    let k = $s_k
    let lo = $s_lo
    let hi = $s_hi
    if k < 10
      let t_on = 3*tper + k*tper/10
    else
      if hi = 0
        let lo = 3*tper - tper/10
        let hi = 3*tper
      end
      let t_on = 0.5*(lo+hi)
    end
    let t_off = t_on + 4.37*tper
    let tstop = 10*tper
    alterparam ton = $&t_on
    alterparam toff = $&t_off
    set s_ton = "$&t_on"
    set s_tstop = "$&tstop"
    reset
    destroy all
    tran 1p $s_tstop 0 1p uic
    let tper = 1/$f
    let k = $s_k
    let t_on = $s_ton
    let vsup = $s_vsup
    let wgp = $s_wgp
    let v10 = 0.1*vsup
    let v50 = 0.5*vsup
    let v90 = 0.9*vsup
    let t2 = 2*tper
    meas tran r10 when v(gp)=$&v10 rise=1 td=$&t2
    meas tran r90 when v(gp)=$&v90 rise=1 td=$&t2
    meas tran r50 when v(gp)=$&v50 rise=1 td=$&t2
    meas tran f50 when v(gp)=$&v50 fall=1 td=$&r50
    meas tran n10 when v(gn)=$&v90 fall=1 td=$&t2
    meas tran n90 when v(gn)=$&v10 fall=1 td=$&t2
    meas tran l90 when v(gp)=$&v90 fall=last
    meas tran l10 when v(gp)=$&v10 fall=last
    meas tran lr50 when v(gp)=$&v50 rise=last
    meas tran lf50 when v(gp)=$&v50 fall=last
    meas tran m10 when v(gn)=$&v10 rise=last
    meas tran m90 when v(gn)=$&v90 rise=last
    let w1 = f50 - r50
    let wl = lf50 - lr50
    let slow = 0.3*tper
    let bad = 0
    if r90 - r10 > slow
      let bad = 1
    end
    if n90 - n10 > slow
      let bad = 1
    end
    if l10 - l90 > slow
      let bad = 1
    end
    if m90 - m10 > slow
      let bad = 1
    end
    if abs(w1 - wgp) > 3e-12
      let bad = 1
    end
    if abs(wl - wgp) > 3e-12
      let bad = 1
    end
    let nbad = $s_nbad + bad
    let nruns = $s_nruns + 1
    let wmin_all = min($s_wmin, min(w1, wl)/tper)
    let wmax_all = max($s_wmax, max(w1, wl)/tper)
    let lat = (r50 - t_on)/tper
    let first_lat_max = max($s_latmax, lat)
    set s_nbad = "$&nbad"
    set s_nruns = "$&nruns"
    set s_wmin = "$&wmin_all"
    set s_wmax = "$&wmax_all"
    set s_latmax = "$&first_lat_max"
    let lo = $s_lo
    let hi = $s_hi
    if k < 10
      if k > 0
        if hi = 0
          if r50 > $s_prevr50 + 0.5*tper
            let lo = t_on - tper/10
            let hi = t_on
            let lo_r50 = $s_prevr50
            set s_lor50 = "$&lo_r50"
          end
        end
      end
      set s_prevr50 = "$&r50"
    else
      if r50 < $s_lor50 + 0.5*tper
        let lo = t_on
      else
        let hi = t_on
      end
    end
    set s_lo = "$&lo"
    set s_hi = "$&hi"
    let ton_ps = t_on*1e12
    let w1r = w1/tper
    let wlr = wl/tper
    echo sweep f $f k $&k lo $s_lo hi $s_hi ton_ps $&ton_ps latency_per $&lat first_width $&w1r last_width $&wlr bad $&bad
    let k = k + 1
    set s_k = "$&k"
  end
end
echo inbuf_sweep_runs = $s_nruns
echo inbuf_sweep_bad = $s_nbad
echo inbuf_pulse_width_min_per = $s_wmin
echo inbuf_pulse_width_max_per = $s_wmax
echo inbuf_first_pulse_latency_max_per = $s_latmax
quit
.endc
.end
