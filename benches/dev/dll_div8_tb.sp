* dll_div8 dev testbench: start-up from forced states and a supply ramp, period of q, power
.include header.sp
.include kit.sp
.include ../../cells/dll_div8.sp

* start case: 0 to 7 set q1 q2 q3 from its bits with the other nodes out of step, 8 sets every node to
* half the supply, 9 ramps the supply from zero
.param fin=4e9 per={1/fin} cs=0
.param b1={cs-2*floor(cs/2)} b2={floor(cs/2)-2*floor(cs/4)} b3={floor(cs/4)-2*floor(cs/8)}
.param half={cs==8 ? 1 : 0} ramp={cs==9 ? 1 : 0} live={(1-half)*(1-ramp)}
.param iq1={live*b1+0.5*half} in1={live*b1+0.5*half} ip1={live*(1-b1)+0.5*half}
.param iq2={live*b2+0.5*half} in2={live*b2+0.5*half} ip2={live*(1-b2)+0.5*half}
.param iq3={live*b3+0.5*half} in3={live*b3+0.5*half} ip3={live*(1-b3)+0.5*half}

* supplies, the divider on its own source
Vdd vdd 0 PWL(0 {vdd*(1-ramp)} 200p {vdd})
Vdrv vdrv 0 {vdd}

* clock through a kit buffer
Vck ck0 0 PULSE(0 {vdd} 20p 10p 10p {per/2-10p} {per})
xbck 0 vdrv ck0 clk BUFx2_ASAP7_75t_R

xdiv clk q vdd 0 dll_div8

* logic clock buffer
Cq q 0 {3f*cap_scale}

* TSPC nodes float at dc, so every run starts from these values with uic
.ic v(xdiv.q1)={iq1*vdd} v(xdiv.n1)={in1*vdd} v(xdiv.p1)={ip1*vdd}
+ v(xdiv.q2)={iq2*vdd} v(xdiv.n2)={in2*vdd} v(xdiv.p2)={ip2*vdd}
+ v(xdiv.q3)={iq3*vdd} v(xdiv.n3)={in3*vdd} v(xdiv.p3)={ip3*vdd}

.options method=trap
.control
set num_threads=1
set noaskquit
let worst_err = 0
let worst_second = 0
let nbad = 0
let ncase = 0
foreach f 3e9 4e9
  alterparam fin = $f
  foreach c 0 3 5 6 8 9
    alterparam cs = $c
    reset
    let tper = 1/$f
    let tstop = 44*tper
    tran 1p $&tstop 0 1p uic
    meas tran vsup find v(vdd) at=$&tstop
    let vh = 0.5*vsup
    meas tran tq1 when v(q)=vh rise=1
    meas tran tq2 when v(q)=vh rise=2
    meas tran tq3 when v(q)=vh rise=3
    meas tran tq4 when v(q)=vh rise=4
    meas tran tf3 when v(q)=vh fall=3
    let p8 = 8*tper
    let e1 = abs(tq3-tq2-p8)
    let e2 = abs(tq4-tq3-p8)
    let err = max(e1, e2)
    let duty = (tf3-tq3)/p8
    let ncase = ncase + 1
    if err > 1e-12
      let nbad = nbad + 1
    end
    if err > worst_err
      let worst_err = err
    end
    if tq2 > worst_second
      let worst_second = tq2
    end
    let q0 = v(xdiv.q2)[0]
    echo case $c fin $f q2_at_start $&q0 first_edge $&tq1 period_error $&err duty $&duty
    if $c = 0
      meas tran iavg avg i(vdd) from=$&tq2 to=$&tq4
      let pw = -iavg*vsup*1e6
      echo div8_power_uw_$f = $&pw
    end
  end
end
let worst_err_ps = worst_err*1e12
let worst_second_ns = worst_second*1e9
echo div8_cases = $&ncase
echo div8_bad_cases = $&nbad
echo div8_period_error_ps = $&worst_err_ps
echo div8_second_edge_ns = $&worst_second_ns
quit
.endc
.end
