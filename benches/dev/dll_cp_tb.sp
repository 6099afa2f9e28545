* dll_cp dev testbench: up and down currents over the pump window, overlap transient, power
.include header.sp
.include kit.sp
.include ../../cells/dll_cp.sp

.param fin=4e9 per={1/fin}
.param sup=0 sdn=0 sb0=0 sb1=0 vc=0.325 pulse=0 rhold=1 wup=0 wdn=0 tpre=0 wbase=12p

* supplies and bias
* The 10 uA reference and the 25 uA sink at icp stand in for dll_bias and dll_ldo in this bench only.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ibias vdd nbias 10u
Nbias nbias nbias 0 0 nmos_lvt l=40n nfin=2
Iicp icp 0 25u

* filter node, held for the current sweep, free for the transient
Vctrl vhold 0 {vc}
Rhold vhold vctrl {rhold}
Vpre vpre 0 {vc}

* steering inputs, one kit buffer per complement
* In pulse mode every input gets a 10 ps pulse each cycle, so UP and DN overlap as in a PFD reset.
* A 12 ps flat top gives about 10 ps at the switch gates after the buffers, and wup or wdn widen it.
Vu su 0 PULSE({sup*vdd} {vdd*pulse + sup*vdd*(1-pulse)} 50p 10p 10p {wup+wbase} {per})
Vub sub 0 PULSE({(1-sup)*vdd} {(1-sup)*vdd*(1-pulse)} 50p 10p 10p {wup+wbase} {per})
Vd sd 0 PULSE({sdn*vdd} {vdd*pulse + sdn*vdd*(1-pulse)} 50p 10p 10p {wdn+wbase} {per})
Vdb sdb 0 PULSE({(1-sdn)*vdd} {(1-sdn)*vdd*(1-pulse)} 50p 10p 10p {wdn+wbase} {per})
xu 0 vdrv su up BUFx2_ASAP7_75t_R
xub 0 vdrv sub upb BUFx2_ASAP7_75t_R
xd 0 vdrv sd dn BUFx2_ASAP7_75t_R
xdb 0 vdrv sdb dnb BUFx2_ASAP7_75t_R

* band and preset controls
Vb0 sb0 0 {sb0*vdd}
Vb1 sb1 0 {sb1*vdd}
* In the transient the preset holds the filter at vc until tpre, then the filter is free.
Vpe spe 0 PWL(0 {vdd*(tpre>0)} {tpre+1p} {vdd*(tpre>0)} {tpre+11p} 0)
xb0 0 vdrv sb0 b0 BUFx2_ASAP7_75t_R
xb1 0 vdrv sb1 b1 BUFx2_ASAP7_75t_R
xpe 0 vdrv spe pre_en BUFx2_ASAP7_75t_R

xcp up upb dn dnb vctrl icp b0 b1 nbias vpre pre_en vdd 0 dll_cp

* loads of the port nets in the parent
Cw1 up 0 {0.15f*wire_scale}
Cw2 upb 0 {0.15f*wire_scale}
Cw3 dn 0 {0.15f*wire_scale}
Cw4 dnb 0 {0.15f*wire_scale}
Cw5 vctrl 0 {0.15f*wire_scale}
Cw6 icp 0 {0.15f*wire_scale}

.options method=trap rshunt=1e12
.control
set num_threads=1
set noaskquit
set worst = 0

* current sweep, every band
let vlist = vector(3)
compose vlist values 0.2 0.325 0.45
foreach band 0 1 2 3
  if $band = 0
    alterparam sb0 = 0
    alterparam sb1 = 0
  end
  if $band = 1
    alterparam sb0 = 1
    alterparam sb1 = 0
  end
  if $band = 2
    alterparam sb0 = 0
    alterparam sb1 = 1
  end
  if $band = 3
    alterparam sb0 = 1
    alterparam sb1 = 1
  end
  alterparam sup = 1
  alterparam sdn = 0
  reset
  dc Vctrl 0.2 0.45 0.025
  let iupv = i(Vctrl)
  set upplot = $curplot
  alterparam sup = 0
  alterparam sdn = 1
  reset
  dc Vctrl 0.2 0.45 0.025
  let idn = -i(Vctrl)
  let iup = {$upplot}.iupv
  let vsw = v(vhold)
  let k = 0
  while k < length(vsw)
    let mis = abs(iup[k] - idn[k]) / ((iup[k] + idn[k]) / 2)
    let pct = 100 * mis
    let ua = 1e6 * iup[k]
    let da = 1e6 * idn[k]
    let vv = vsw[k]
    echo "band $band vctrl $&vv : I_up $&ua uA I_dn $&da uA mismatch $&pct %"
    if mis > $worst
      let wcopy = mis
      set worst = "$&wcopy"
    end
    let k = k + 1
  end
  let ilo = 1e6 * iup[0]
  let imid = 1e6 * iup[5]
  let ihi = 1e6 * iup[10]
  let mlo = 100 * abs(iup[0] - idn[0]) / ((iup[0] + idn[0]) / 2)
  let mmid = 100 * abs(iup[5] - idn[5]) / ((iup[5] + idn[5]) / 2)
  let mhi = 100 * abs(iup[10] - idn[10]) / ((iup[10] + idn[10]) / 2)
  echo "i_up_b{$band}_vmid_ua = $&imid"
  let dmid = 1e6 * idn[5]
  echo "i_dn_b{$band}_vmid_ua = $&dmid"
  echo "mismatch_b{$band}_vlo_pct = $&mlo"
  echo "mismatch_b{$band}_vmid_pct = $&mmid"
  echo "mismatch_b{$band}_vhi_pct = $&mhi"
end
let wm = 100 * $worst
echo "mismatch_worst_pct = $&wm"

* quiescent supply current, both currents on the idle node, band 0
alterparam sb0 = 0
alterparam sb1 = 0
alterparam sup = 0
alterparam sdn = 0
reset
op
* the 10 uA bench reference also draws from Vdd and is taken out
let pq = (-i(Vdd) - 10u) * v(vdd)
let pq_uw = 1e6 * pq
echo "power_quiescent_uw = $&pq_uw"

* overlap transient at 4 GHz, filter free, band 0
* The step is taken over 16 cycles once the start-up has passed.
alterparam rhold = 1e12
alterparam pulse = 1
alterparam tpre = 0.3n
set nrun = 0
foreach vstart 0.2 0.325 0.45
  alterparam vc = $vstart
  reset
  tran 0.5p 5.05n
  let dev = abs(v(xcp.idle) - v(vctrl))
  meas tran va find v(vctrl) at=0.99n
  meas tran vb find v(vctrl) at=4.99n
  meas tran dev_max max dev from=1n to=5n
  let dup = v(upb) - v(up)
  let ddn = v(dn) - v(dnb)
  meas tran wu trig dup val=0 fall=4 targ dup val=0 rise=4
  meas tran wd trig ddn val=0 rise=4 targ ddn val=0 fall=4
  let wu_ps = 1e12 * wu
  let wd_ps = 1e12 * wd
  echo "overlap steering widths between complement crossings: up $&wu_ps ps, dn $&wd_ps ps"
  let wdiff = wu_ps - wd_ps
  if $nrun = 1
    echo "overlap_width_up_minus_dn_vmid_ps = $&wdiff"
  end
  let step_uv = 1e6 * (vb - va) / 16
  let dev_mv = 1e3 * dev_max
  if $nrun = 0
    echo "overlap_step_vlo_uv = $&step_uv"
    echo "overlap_idle_dev_max_vlo_mv = $&dev_mv"
  end
  if $nrun = 1
    echo "overlap_step_vmid_uv = $&step_uv"
    echo "overlap_idle_dev_max_vmid_mv = $&dev_mv"
  end
  if $nrun = 2
    echo "overlap_step_vhi_uv = $&step_uv"
    echo "overlap_idle_dev_max_vhi_mv = $&dev_mv"
  end
  let vstart_mv = 1e3 * va
  echo "overlap vctrl at 0.99 ns: $&vstart_mv mV"
  let next = $nrun + 1
  set nrun = "$&next"
  let va = 0
  let vb = 0
  let dev_max = 0
end

* UP 20 ps longer than DN, the follower must put back the idle charge
alterparam wup = 20p
alterparam vc = 0.325
reset
tran 0.5p 3.05n
let dev = abs(v(xcp.idle) - v(vctrl))
meas tran dev_peak max dev from=2.5n to=2.75n
meas tran dev_half find dev at=2.675n
meas tran vva find v(vctrl) at=2.49n
meas tran vvb find v(vctrl) at=2.74n
let peak_mv = 1e3 * dev_peak
let half_mv = 1e3 * dev_half
let lead_step_mv = 1e3 * (vvb - vva)
echo "lead20_idle_dev_peak_mv = $&peak_mv"
echo "lead20_idle_dev_half_period_mv = $&half_mv"
echo "lead20_step_mv = $&lead_step_mv"

.endc
.end
