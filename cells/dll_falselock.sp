* dll_falselock
.subckt dll_falselock t0 t6 line_en fu_en fl fu vdd vss

* Two toggle flops halve tap 0 and tap 6, and the tap 6 toggle is sampled on the rising edge of the
* tap 0 toggle. Both start from the same input edge, so the sample is 1 exactly when 6D/8 mod 2T lies
* between T and 2T. That sets fl for a line delay D between 4T/3 and 8T/3 whatever the duty cycle, and
* the line never exceeds 2T. A lost edge between tap 0 and tap 6 would flip the toggles' parity until
* the next line restart, so every flop is cleared while line_en is low and the line is empty.

* reset
Nrsp rst line_en vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static level, six gate loads
Nrsn rst line_en vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same

* toggle on tap 0, q0 low in reset
Nacp acb t0 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: local clock into 4 TG gates and the second inverter
Nacn acb t0 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: same, twin of the tap 6 clock so the two cancel
Nadp acd acb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: delayed clock, 4 TG gates
Nadn acd acb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Namn am acb q0b vss nmos_rvt l=20n nfin=1 $ 1 fin: master gate, open while t0 is low
Namp am acd q0b vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nan1 am2 am vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: master NAND, minimum
Nan2 am2 line_en vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: reset leg, no timing role
Nan3 am2 am an vss nmos_rvt l=20n nfin=1 $ 1 fin: master NAND, data next to the output
Nan4 an line_en vss vss nmos_rvt l=20n nfin=1 $ 1 fin: foot
Nafp amf am2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: master keeper inverter
Nafn amf am2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nakn am acd amf vss nmos_rvt l=20n nfin=1 $ 1 fin: keeper gate, closed while t0 is low
Nakp am acb amf vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nasn as acd am2 vss nmos_rvt l=20n nfin=1 $ 1 fin: slave gate, open while t0 is high
Nasp as acb am2 vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nao1 ao rst vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: slave NOR, reset at the supply end
Nao2 q0 as ao vdd pmos_rvt l=20n nfin=1 $ 1 fin: slave NOR, data next to the output
Nao3 q0 as vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nao4 q0 rst vss vss nmos_rvt l=20n nfin=1 $ 1 fin: reset leg
Nqap q0b q0 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: slave keeper and the toggle's own data
Nqan q0b q0 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nskn as acb q0b vss nmos_rvt l=20n nfin=1 $ 1 fin: keeper gate, closed while t0 is high
Nskp as acd q0b vdd pmos_rvt l=20n nfin=1 $ 1 fin: same

* toggle on tap 6, the same flop with the same loads
Nbcp bcb t6 vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: twin of Nacp
Nbcn bcb t6 vss vss nmos_rvt l=20n nfin=2 $ 2 fins: twin of Nacn
Nbdp bcd bcb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: twin of Nadp
Nbdn bcd bcb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: twin of Nadn
Nbmn bm bcb q6b vss nmos_rvt l=20n nfin=1 $ 1 fin: master gate, open while t6 is low
Nbmp bm bcd q6b vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nbn1 bm2 bm vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: master NAND, minimum
Nbn2 bm2 line_en vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: reset leg, no timing role
Nbn3 bm2 bm bn vss nmos_rvt l=20n nfin=1 $ 1 fin: master NAND, data next to the output
Nbn4 bn line_en vss vss nmos_rvt l=20n nfin=1 $ 1 fin: foot
Nbfp bmf bm2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: master keeper inverter
Nbfn bmf bm2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nbkn bm bcd bmf vss nmos_rvt l=20n nfin=1 $ 1 fin: keeper gate, closed while t6 is low
Nbkp bm bcb bmf vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nbsn bs bcd bm2 vss nmos_rvt l=20n nfin=1 $ 1 fin: slave gate, open while t6 is high
Nbsp bs bcb bm2 vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nbo1 bo rst vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: slave NOR, reset at the supply end
Nbo2 q6 bs bo vdd pmos_rvt l=20n nfin=1 $ 1 fin: slave NOR, data next to the output
Nbo3 q6 bs vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nbo4 q6 rst vss vss nmos_rvt l=20n nfin=1 $ 1 fin: reset leg
Nqbp q6b q6 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: slave keeper and the toggle's own data
Nqbn q6b q6 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nbsk bs bcb q6b vss nmos_rvt l=20n nfin=1 $ 1 fin: keeper gate, closed while t6 is high
Nbsq bs bcd q6b vdd pmos_rvt l=20n nfin=1 $ 1 fin: same

* sampler, q6 taken on the rising edge of q0, fl low in reset
* q0 and q6 each drive two inverters, so the toggles see equal loads and their delays cancel.
Nscp scb q0 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: sampler clock, 4 TG gates and one inverter
Nscn scb q0 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nsdp scd scb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: delayed clock, 4 TG gates
Nsdn scd scb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nsip sd q6 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: data inverter, matched to Nscp so both paths see one gate
Nsin sd q6 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nsmn sm scb sd vss nmos_rvt l=20n nfin=1 $ 1 fin: master gate, open while q0 is low
Nsmp sm scd sd vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nsr1 sr rst vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: master NOR, reset at the supply end
Nsr2 sm2 sm sr vdd pmos_rvt l=20n nfin=1 $ 1 fin: master NOR, data next to the output
Nsr3 sm2 sm vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nsr4 sm2 rst vss vss nmos_rvt l=20n nfin=1 $ 1 fin: reset leg
Nsfp smf sm2 vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: master keeper inverter
Nsfn smf sm2 vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nskm sm scd smf vss nmos_rvt l=20n nfin=1 $ 1 fin: keeper gate, closed while q0 is low
Nskq sm scb smf vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nssn ss scd sm2 vss nmos_rvt l=20n nfin=1 $ 1 fin: slave gate, open while q0 is high
Nssp ss scb sm2 vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nsn1 flb ss vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: slave NAND, minimum
Nsn2 flb line_en vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: reset leg, no timing role
Nsn3 flb ss sn vss nmos_rvt l=20n nfin=1 $ 1 fin: slave NAND, data next to the output
Nsn4 sn line_en vss vss nmos_rvt l=20n nfin=1 $ 1 fin: foot
Nsbp ssf flb vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: slave keeper inverter
Nsbn ssf flb vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nsks ss scb ssf vss nmos_rvt l=20n nfin=1 $ 1 fin: keeper gate, closed while q0 is high
Nskt ss scd ssf vdd pmos_rvt l=20n nfin=1 $ 1 fin: same

* outputs, fu = fl and fu_en
Nflp fl flb vdd vdd pmos_rvt l=20n nfin=2 $ 2 fins: fl goes to the logic and the fu gate, about 1.5 fF
Nfln fl flb vss vss nmos_rvt l=20n nfin=2 $ 2 fins: same
Nga1 fun fl vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: static level
Nga2 fun fu_en vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: same
Nga3 fun fl ga vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Nga4 ga fu_en vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same
Ngo1 fu fun vdd vdd pmos_rvt l=20n nfin=1 $ 1 fin: drives the PFD force-up gates, 3 fins
Ngo2 fu fun vss vss nmos_rvt l=20n nfin=1 $ 1 fin: same

* wire loads
Cw1 rst vss {0.15f*wire_scale}
Cw2 acb vss {0.15f*wire_scale}
Cw3 acd vss {0.15f*wire_scale}
Cw4 am vss {0.15f*wire_scale}
Cw5 am2 vss {0.15f*wire_scale}
Cw6 an vss {0.15f*wire_scale}
Cw7 amf vss {0.15f*wire_scale}
Cw8 as vss {0.15f*wire_scale}
Cw9 ao vss {0.15f*wire_scale}
Cw10 q0 vss {0.15f*wire_scale}
Cw11 q0b vss {0.15f*wire_scale}
Cw12 bcb vss {0.15f*wire_scale}
Cw13 bcd vss {0.15f*wire_scale}
Cw14 bm vss {0.15f*wire_scale}
Cw15 bm2 vss {0.15f*wire_scale}
Cw16 bn vss {0.15f*wire_scale}
Cw17 bmf vss {0.15f*wire_scale}
Cw18 bs vss {0.15f*wire_scale}
Cw19 bo vss {0.15f*wire_scale}
Cw20 q6 vss {0.15f*wire_scale}
Cw21 q6b vss {0.15f*wire_scale}
Cw22 scb vss {0.15f*wire_scale}
Cw23 scd vss {0.15f*wire_scale}
Cw24 sd vss {0.15f*wire_scale}
Cw25 sm vss {0.15f*wire_scale}
Cw26 sr vss {0.15f*wire_scale}
Cw27 sm2 vss {0.15f*wire_scale}
Cw28 smf vss {0.15f*wire_scale}
Cw29 ss vss {0.15f*wire_scale}
Cw30 flb vss {0.15f*wire_scale}
Cw31 sn vss {0.15f*wire_scale}
Cw32 ssf vss {0.15f*wire_scale}
Cw33 fun vss {0.15f*wire_scale}
Cw34 ga vss {0.15f*wire_scale}
.ends dll_falselock
