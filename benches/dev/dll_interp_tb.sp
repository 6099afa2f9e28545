dll_interp dev testbench: phase of every code at 4 and 3 GHz
* Run from a folder holding header.sp (the corner), .spiceinit and kit_R.sp,
* which dll_interp_kit.py writes there.
.include header.sp
.include kit_R.sp
.include ../../cells/dll_interp.sp

.param fin=4 per={1e-9/fin} edge=10p
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

Vdd vdd 0 {vdd}
Vmeter vdd vdd_dut 0
Vmeter_buf vdd vdd_buf 0

* bias, one unit device at about 10 uA
Rbias vdd nbias {33k*res_scale}
Nbias nbias nbias 0 0 nmos_lvt l=40n nfin=2
Cbias nbias 0 {100f*cap_scale}

* eight line phases, T/8 apart
Vp0 ps0 0 PULSE(0 {vdd} {20p+0*per/8} {edge} {edge} {per/2-edge} {per})
Vp1 ps1 0 PULSE(0 {vdd} {20p+1*per/8} {edge} {edge} {per/2-edge} {per})
Vp2 ps2 0 PULSE(0 {vdd} {20p+2*per/8} {edge} {edge} {per/2-edge} {per})
Vp3 ps3 0 PULSE(0 {vdd} {20p+3*per/8} {edge} {edge} {per/2-edge} {per})
Vp4 ps4 0 PULSE(0 {vdd} {20p+4*per/8} {edge} {edge} {per/2-edge} {per})
Vp5 ps5 0 PULSE(0 {vdd} {20p+5*per/8} {edge} {edge} {per/2-edge} {per})
Vp6 ps6 0 PULSE(0 {vdd} {20p+6*per/8} {edge} {edge} {per/2-edge} {per})
Vp7 ps7 0 PULSE(0 {vdd} {20p+7*per/8} {edge} {edge} {per/2-edge} {per})
xbp0 0 vdd ps0 p0 BUFx2_ASAP7_75t_R
xbp1 0 vdd ps1 p1 BUFx2_ASAP7_75t_R
xbp2 0 vdd ps2 p2 BUFx2_ASAP7_75t_R
xbp3 0 vdd ps3 p3 BUFx2_ASAP7_75t_R
xbp4 0 vdd ps4 p4 BUFx2_ASAP7_75t_R
xbp5 0 vdd ps5 p5 BUFx2_ASAP7_75t_R
xbp6 0 vdd ps6 p6 BUFx2_ASAP7_75t_R
xbp7 0 vdd ps7 p7 BUFx2_ASAP7_75t_R
Cp0 p0 0 {1f*cap_scale}
Cp1 p1 0 {1f*cap_scale}
Cp2 p2 0 {1f*cap_scale}
Cp3 p3 0 {1f*cap_scale}
Cp4 p4 0 {1f*cap_scale}
Cp5 p5 0 {1f*cap_scale}
Cp6 p6 0 {1f*cap_scale}
Cp7 p7 0 {1f*cap_scale}

* static code
Vc0 cs0 0 {vdd*b0}
Vc1 cs1 0 {vdd*b1}
Vc2 cs2 0 {vdd*b2}
Vc3 cs3 0 {vdd*b3}
Vc4 cs4 0 {vdd*b4}
Vc5 cs5 0 {vdd*b5}
xbc0 0 vdd cs0 c0 BUFx2_ASAP7_75t_R
xbc1 0 vdd cs1 c1 BUFx2_ASAP7_75t_R
xbc2 0 vdd cs2 c2 BUFx2_ASAP7_75t_R
xbc3 0 vdd cs3 c3 BUFx2_ASAP7_75t_R
xbc4 0 vdd cs4 c4 BUFx2_ASAP7_75t_R
xbc5 0 vdd cs5 c5 BUFx2_ASAP7_75t_R

xdut p0 p1 p2 p3 p4 p5 p6 p7 c0 c1 c2 c3 c4 c5 nbias out vdd_dut 0 dll_interp

* output buffer stand-in: mux gate, first inverter, driver into 10 fF
Cout out 0 {0.3f*wire_scale}
Nom1 out vdd_buf y0 0 nmos_rvt l=20n nfin=2
Nom2 out 0 y0 vdd_buf pmos_rvt l=20n nfin=2
Noi1 y1 y0 0 0 nmos_rvt l=20n nfin=2
Noi2 y1 y0 vdd_buf vdd_buf pmos_rvt l=20n nfin=2
Noo1 y2 y1 0 0 nmos_rvt l=20n nfin=6
Noo2 y2 y1 vdd_buf vdd_buf pmos_rvt l=20n nfin=6
Cy0 y0 0 {0.15f*wire_scale}
Cy1 y1 0 {0.15f*wire_scale}
Cload y2 0 {10f*cap_scale}

.control
set num_threads=1
* k=0 and k=1 at every weight, then the k=7 to k=0 wrap. List 0 to 63 for
* the full sweep, which takes about 50 minutes at one corner.
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 62 63 )
let ph4 = vector(64)
let ph3 = vector(64)
let done = vector(64)*0
let pw4 = 0
let pwb4 = 0
foreach f 4 3
  alterparam fin = $f
  foreach c $codes
    let code = $c
    let bit0 = code - 2*floor(code/2)
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit2 = floor(code/4) - 2*floor(code/8)
    let bit3 = floor(code/8) - 2*floor(code/16)
    let bit4 = floor(code/16) - 2*floor(code/32)
    let bit5 = floor(code/32)
    alterparam b0 = $&bit0
    alterparam b1 = $&bit1
    alterparam b2 = $&bit2
    alterparam b3 = $&bit3
    alterparam b4 = $&bit4
    alterparam b5 = $&bit5
    reset
    * measure from the third p0 edge, so the summing node is periodic
    let tstop = 3.6e-9/$f + 150e-12
    tran 1p $&tstop 0 1p
    let vh = v(vdd)[0]/2
    let tp = -1
    let tq = -1
    let to = -1
    meas tran tp when v(p0)=$&vh rise=3
    meas tran tq when v(p0)=$&vh rise=4
    meas tran to when v(out)=$&vh rise=1 td=$&tp
    meas tran idut avg i(vmeter) from=$&tp to=$&tq
    meas tran ibuf avg i(vmeter_buf) from=$&tp to=$&tq
    let phase = to - tp
    if to < 0
      let phase = -1
    end
    let pdut = 1e3*idut*v(vdd)[0]
    let pbuf = 1e3*ibuf*v(vdd)[0]
    set phv = "$&phase"
    set pdv = "$&pdut"
    set pbv = "$&pbuf"
    setplot const
    destroy all
    let done[code] = 1
    if $f = 4
      let ph4[code] = $phv
      if code = 0
        let pw4 = $pdv
        let pwb4 = $pbv
      end
    else
      let ph3[code] = $phv
    end
  end
end

* steps between neighbouring codes, the code 63 to 0 step wraps by one period
foreach f 4 3
  let per = 1e-9/$f
  let lsb = per/64
  let dnlmax = 0
  let rev = 0
  let nstep = 0
  let bad = 0
  let i = 0
  while i < 64
    let j = i + 1 - 64*floor((i+1)/64)
    if done[i] * done[j] > 0
      if $f = 4
        let pa = ph4[i]
        let pb = ph4[j]
      else
        let pa = ph3[i]
        let pb = ph3[j]
      end
      if pa < 0 | pb < 0
        let bad = bad + 1
      end
      let step = pb - pa
      let step = step - per*floor(step/per + 0.5)
      let dnl = abs(step/lsb - 1)
      if dnl > dnlmax
        let dnlmax = dnl
      end
      if step < 0
        let rev = rev + 1
      end
      let nstep = nstep + 1
    end
    let i = i + 1
  end
  if bad > 0
    echo Error: output edge missing at $&bad codes, $f GHz
  end
  echo dnl_$f{g}_lsb = $&dnlmax
  echo reversals_$f{g} = $&rev
  echo steps_$f{g} = $&nstep
end
echo power_interp_4g_mw = $&pw4
echo power_outbuf_4g_mw = $&pwb4
.endc
.end
