* dll_bias dev testbench: unit current, preset levels, vpre per code and filter precharge
.include header.sp
.include kit.sp
.include ../../cells/dll_bias.sp

* supplies
Vdd vdd 0 {vdd}

* select code through kit buffers, one 15 ns window a code (0, 1, 2, 3)
Vs0 s0in 0 PULSE(0 {vdd} 15n 10p 10p 14.99n 30n)
Vs1 s1in 0 PULSE(0 {vdd} 30n 10p 10p 29.99n 60n)
xbs0 0 vdd s0in s0 BUFx2_ASAP7_75t_R
xbs1 0 vdd s1in s1 BUFx2_ASAP7_75t_R

xbias nbias vlo vmid vhi vpre s0 s1 vdd 0 dll_bias

* unit sinks on nbias at both ends of the drain range, plus the gates of the other users
Vu3 du3 0 0.3
Vu6 du6 0 0.6
Nu3 du3 nbias 0 0 nmos_lvt l=40n nfin=2
Nu6 du6 nbias 0 0 nmos_lvt l=40n nfin=2
Cnb nbias 0 {2f*wire_scale}
Cgu nbias 0 2f

* pump preset gate and filter on vpre
* The filter is discharged for the first 1.5 ns of a window and the gate opens at 2 ns.
Vrs rsin 0 PULSE({vdd} 0 1.5n 10p 10p 13.48n 15n)
xbrs 0 vdd rsin rs BUFx2_ASAP7_75t_R
Nrs vf rs 0 0 nmos_lvt l=20n nfin=4
Vpe pein 0 PULSE(0 {vdd} 2n 10p 10p 12.5n 15n)
xbpe 0 vdd pein pe BUFx2_ASAP7_75t_R
Vpeb pebin 0 PULSE({vdd} 0 2n 10p 10p 12.5n 15n)
xbpeb 0 vdd pebin peb BUFx2_ASAP7_75t_R
Ntgn vpre pe vf 0 nmos_lvt l=20n nfin=4
Ntgp vpre peb vf vdd pmos_lvt l=20n nfin=4
Cf vf 0 {150f*cap_scale}
Cwvpre vpre 0 {0.15f*wire_scale}

* Trap stops with a time step too small each time the preset gate switches onto the filter, so this
* deck integrates with gear.
.options method=gear
.control
set num_threads=1
set noaskquit
op
let iu3 = -i(Vu3)*1e6
let iu6 = -i(Vu6)*1e6
echo "nbias = $&v(nbias)"
echo "unit_ua_vd03 = $&iu3"
echo "unit_ua_vd06 = $&iu6"
echo "vlo = $&v(vlo)"
echo "vmid = $&v(vmid)"
echo "vhi = $&v(vhi)"
tran 2p 60n 0 10p
let tend = time[length(time)-1]
if tend < 59.9n
  echo "Error: transient stopped at $&tend"
  quit 1
end
let k = 0
while k < 4
  let t0 = k*15n
  let ta = t0 + 1.5n
  let tb = t0 + 1.9n
  let tc = t0 + 14n
  let td = t0 + 14.4n
  let tg = t0 + 2n
  meas tran vpre_code avg v(vpre) from=$&ta to=$&tb
  meas tran vf_end avg v(vf) from=$&tc to=$&td
  meas tran idd avg i(Vdd) from=$&ta to=$&tb
  let idd_ua = -idd*1e6
  let v90 = 0.9*vpre_code
  meas tran t90 when v(vf)=$&v90 rise=1 from=$&tg
  let tset = (t90 - tg)*1e9
  if tset < 0 | tset > 12.5
    echo "Error: code $&k settling measurement failed"
  end
  echo "vpre_code$&k = $&vpre_code"
  echo "vfilter_end_code$&k = $&vf_end"
  echo "t90_ns_code$&k = $&tset"
  echo "idd_ua_code$&k = $&idd_ua"
  let t90 = -1
  let k = k + 1
end
quit
.endc
.end
