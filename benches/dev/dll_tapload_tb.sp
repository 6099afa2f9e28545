* dll_tapload dev testbench: tap load of the load-only cell against a whole restorer
* Run from a folder that holds header.sp (corner) and .spiceinit. Prints the shift of the loaded tap's crossing
* and of the next two stages' outputs against copy a, in fs, for rising and falling taps.
.include header.sp
.include ../../cells/dll_stage.sp
.include ../../cells/dll_tapbuf.sp
.include ../../cells/dll_tapload.sp

.param vr=0.4

Vdd vdd 0 {vdd}
Vreg vreg 0 {vr}
Vin inp 0 PULSE(0 {vr} 100p 20p 20p 105p 250p)
Vinb inn 0 PULSE({vr} 0 100p 20p 20p 105p 250p)

* line slice in band 0, every tap with its output restorer and the taps after the loaded one with two
.subckt slice inp inn tp tn n2p n2n n3p n3n vreg vdd vss
x0 inp inn m0p m0n vss vss vreg vss dll_stage
x1 m0p m0n tp tn vss vss vreg vss dll_stage
x2 tp tn n2p n2n vss vss vreg vss dll_stage
x3 n2p n2n n3p n3n vss vss vreg vss dll_stage
x4 n3p n3n n4p n4n vss vss vreg vss dll_stage
xr tp tn ro vreg vdd vss dll_tapbuf
Cro ro vss 2f
xr2 n2p n2n ro2 vreg vdd vss dll_tapbuf
xr3 n2p n2n ro3 vreg vdd vss dll_tapbuf
Cro2 ro2 vss 2f
Cro3 ro3 vss 2f
.ends slice

* restorer input half with its inverters kept and sized as in dll_tapbuf, outputs open
.subckt tapload_inverters inp inn vdd vss
Ntail1 tail vss vdd vdd pmos_rvt l=20n nfin=1
Ntail2 tail vss vdd vdd pmos_rvt l=20n nfin=1
Npa1 xa inp tail vdd pmos_slvt l=20n nfin=1
Npa2 xa inp tail vdd pmos_slvt l=20n nfin=1
Npb1 xb inn tail vdd pmos_slvt l=20n nfin=1
Npb2 xb inn tail vdd pmos_slvt l=20n nfin=1
Rla xa vss {20k*res_scale}
Rlb xb vss {20k*res_scale}
Nip mid xb vdd vdd pmos_rvt l=20n nfin=1
Nin mid xb vss vss nmos_slvt l=20n nfin=3
Ndp dmid xa vdd vdd pmos_rvt l=20n nfin=1
Ndn dmid xa vss vss nmos_slvt l=20n nfin=3
Cwt tail vss {0.15f*wire_scale}
Cwa xa vss {0.15f*wire_scale}
Cwb xb vss {0.15f*wire_scale}
Cwm mid vss {0.15f*wire_scale}
Cwd dmid vss {0.15f*wire_scale}
.ends tapload_inverters

* extra load on the first tap: a whole restorer (a), dll_tapload (b), the input half with inverters (c), none (d)
xa inp inn ap an a2p a2n a3p a3n vreg vdd 0 slice
xla ap an aout vreg vdd 0 dll_tapbuf
* Every restorer output carries a load, because a bare one collapses the time step.
Caout aout 0 2f
xb inp inn bp bn b2p b2n b3p b3n vreg vdd 0 slice
xlb bp bn vdd 0 dll_tapload
xc inp inn cp cn c2p c2n c3p c3n vreg vdd 0 slice
xlc cp cn vdd 0 tapload_inverters
xd inp inn dp dn d2p d2n d3p d3n vreg vdd 0 slice

.control
set num_threads=1
tran 0.2p 1.2n 0 0.5p
foreach copy a b c d
  meas tran {$copy}tr when v({$copy}p)=v({$copy}n) rise=3
  meas tran {$copy}tf when v({$copy}p)=v({$copy}n) fall=3
  meas tran {$copy}2r when v({$copy}2p)=v({$copy}2n) rise=3
  meas tran {$copy}2f when v({$copy}2p)=v({$copy}2n) fall=3
  meas tran {$copy}3r when v({$copy}3p)=v({$copy}3n) rise=3
  meas tran {$copy}3f when v({$copy}3p)=v({$copy}3n) fall=3
end
foreach copy b c d
  let {$copy}_tap_rise_fs=({$copy}tr-atr)*1e15
  let {$copy}_tap_fall_fs=({$copy}tf-atf)*1e15
  let {$copy}_next_rise_fs=({$copy}2r-a2r)*1e15
  let {$copy}_next_fall_fs=({$copy}2f-a2f)*1e15
  let {$copy}_third_rise_fs=({$copy}3r-a3r)*1e15
  let {$copy}_third_fall_fs=({$copy}3f-a3f)*1e15
  print {$copy}_tap_rise_fs {$copy}_tap_fall_fs {$copy}_next_rise_fs {$copy}_next_fall_fs {$copy}_third_rise_fs {$copy}_third_fall_fs
end
.endc
.end
