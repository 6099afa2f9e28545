* dll_line dev testbench: line delay, vreg current and K per band against an ideal vreg
.include header.sp
* kit.sp holds BUFx2_ASAP7_75t_R without extracted parasitics, written by dll_line_tb.py
.include kit.sp
.include ../../cells/dll_stage.sp
.include ../../cells/dll_tapbuf.sp
.include ../../cells/dll_tapload.sp
.include ../../cells/dll_line.sp

.param vreg=0.5 band0=0 band1=0 fin=4e9
.param per={1/fin}

* supplies
Vdd vdd 0 {vdd}
Vreg vreg 0 {vreg}

* gated clock through kit buffers, gp is the input phase
Vckp ckp 0 PULSE(0 {vdd} {per/2} 10p 10p {per/2-10p} {per})
Vckn ckn 0 PULSE({vdd} 0 {per/2} 10p 10p {per/2-10p} {per})
xbgp 0 vdd ckp gp BUFx2_ASAP7_75t_R
xbgn 0 vdd ckn gn BUFx2_ASAP7_75t_R

* band code
Vbs0 bs0 0 {band0*vdd}
Vbs1 bs1 0 {band1*vdd}
xbb0 0 vdd bs0 b0 BUFx2_ASAP7_75t_R
xbb1 0 vdd bs1 b1 BUFx2_ASAP7_75t_R

xline gp gn b0 b1 r0 r1 r2 r3 r4 r5 r6 r7 r8 d0 d8 vreg vdd 0 dll_line

* restored-tap fan-out
Cr0 r0 0 {4f*cap_scale}
Cr1 r1 0 {4f*cap_scale}
Cr2 r2 0 {4f*cap_scale}
Cr3 r3 0 {4f*cap_scale}
Cr4 r4 0 {4f*cap_scale}
Cr5 r5 0 {4f*cap_scale}
Cr6 r6 0 {4f*cap_scale}
Cr7 r7 0 {4f*cap_scale}
Cr8 r8 0 {4f*cap_scale}

* The operating point does not converge at ff_cold without a shunt; 1 GOhm per node costs under 1 nA.
.options method=trap rshunt=1e9
.control
set num_threads=1
foreach band 0 1 2 3
  foreach vr 0.40 0.45 0.50 0.55 0.60 0.65
    alterparam vreg = $vr
    if $band = 1 | $band = 3
      alterparam band0 = 1
    else
      alterparam band0 = 0
    end
    if $band >= 2
      alterparam band1 = 1
    else
      alterparam band1 = 0
    end
    reset
    tran 1p 1.35n 0 1p
    let vh = $vr/2
    meas tran t0 when v(xline.tap0p)=vh rise=2
    meas tran t8 when v(xline.tap8p)=vh rise=2
    meas tran tr0 when v(r0)=0.35 rise=2
    meas tran ireg avg i(vreg) from=0.85n to=1.35n
    echo "band $band vreg $vr t0 = $&t0 t8 = $&t8 tr0 = $&tr0 ireg = $&ireg"
    destroy all
  end
end
quit
.endc
.end
