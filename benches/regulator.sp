Regulator under the running line's load: pump steered up, down, and idle with the loop broken
.include corner.inc
* With the merged netlist the Sparse solver garbled the loop gain above 180 MHz at ss_hot (band 1, vhi),
* where KLU gave the same gain as the netlist as written, so this deck solves with KLU.
.options klu

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vlow low 0 0
Vhigh high_src 0 {vdd}
xhighbuf 0 vbench high_src high BUFx2_ASAP7_75t_R_sch

* band select
.param band0=0
.param band1=0
Vband0 band0_src 0 {band0*vdd}
xband0buf 0 vbench band0_src band0 BUFx2_ASAP7_75t_R_sch
Vband1 band1_src 0 {band1*vdd}
xband1buf 0 vbench band1_src band1 BUFx2_ASAP7_75t_R_sch

* filter voltage, and the signal injected into the broken loop
.param vctrl=0.3
Vctrl vctrl 0 DC {vctrl} AC 1
Vinject inject 0 DC 0 AC 1

* The switching line is a resistance vreg/I in parallel with the capacitance it switches, I/(vreg*f).
.param load_ohm=3300
.param load_farad=50f

* copy up
Vmup vctrl vctrl_up 0
xldo_up vctrl_up vreg_up icp_up band0 band1 nbias_up vdd 0 dll_ldo
xbias_up nbias_up vlo_up vmid_up vhi_up vpre_up low low vdd 0 dll_bias
xcp_up high low low high vctrl_up icp_up band0 band1 nbias_up vpre_up low vdd 0 dll_cp
Rline_up vreg_up 0 {load_ohm}
Cline_up vreg_up 0 {load_farad}
Cwire_up vreg_up 0 {2f*wire_scale}

* copy dn
Vmdn vctrl vctrl_dn 0
xldo_dn vctrl_dn vreg_dn icp_dn band0 band1 nbias_dn vdd 0 dll_ldo
xbias_dn nbias_dn vlo_dn vmid_dn vhi_dn vpre_dn low low vdd 0 dll_bias
xcp_dn low high high low vctrl_dn icp_dn band0 band1 nbias_dn vpre_dn low vdd 0 dll_cp
Rline_dn vreg_dn 0 {load_ohm}
Cline_dn vreg_dn 0 {load_farad}
Cwire_dn vreg_dn 0 {2f*wire_scale}

* copy open
* dll_ldo_open is dll_ldo with its feedback divider moved onto the last port, vsense, which a large
* inductor ties back to vreg for the operating point.
Vctrl_open vctrl_open 0 {vctrl}
Lbreak vreg_open vsense 1
Cinject inject vsense 1
xldo_open vctrl_open vreg_open icp_open band0 band1 nbias_open vdd 0 vsense dll_ldo_open
xbias_open nbias_open vlo_open vmid_open vhi_open vpre_open low low vdd 0 dll_bias
xcp_open low high low high vctrl_open icp_open band0 band1 nbias_open vpre_open low vdd 0 dll_cp
Rline_open vreg_open 0 {load_ohm}
Cline_open vreg_open 0 {load_farad}
Cwire_open vreg_open 0 {2f*wire_scale}

* The kit buffers stall the operating point at ff_cold, so their outputs get nodesets.
.nodeset v(high)={vdd} v(band0)={band0*vdd} v(band1)={band1*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let pump_up = -i(vmup)
let pump_dn = i(vmdn)
let vreg_op = v(vreg_up)
print pump_up pump_dn vreg_op
ac dec 40 1e5 1e11
let response = mag(v(vreg_up))
let loop = -v(vreg_open)/v(vsense)
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata regulator.txt response loop_re loop_im
.endc
.end
