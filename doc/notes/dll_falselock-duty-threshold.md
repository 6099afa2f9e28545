# False-lock threshold moved with the duty cycle

The first detector sampled tap 4 on the rising edge of tap 1. Tap 4 is high at that edge when 3D/8 mod T lies
inside its high time, so the threshold was 8(1-d)T/3 for a tap duty d. That is 1.33T at 50% but 1.13T at the
0.575 duty seen at ss_hot, 12.5 ps from a locked line, and a fabric clock 5% off its duty could have raised
`fl_active` in lock and forced UP against the PFD.

The detector now uses rising edges only. Toggle flops on tap 0 and tap 6 are cleared while `line_en` is low,
so both start from the same input edge, and a third flop samples the tap 6 toggle on the rising edge of the
tap 0 toggle. The sample is 1 when 6D/8 mod 2T lies between T and 2T, which is D from 4T/3 to 8T/3 for
any duty. The falselock bench finds the threshold at 1.381T (tt) and 1.389T (ss_hot) at 4 GHz, the same to
four digits at 40%, 50% and 60% duty. The rest of the 4T/3 is the sampler's own timing, about 12 ps of line
delay at both frequencies.

Two things to keep in mind:
- A toggle pair keeps its parity from the last restart. An edge lost between tap 0 and tap 6 would invert the
  decision until `line_en` next goes low. The logic restarts the line on `fl_active` in tracking, which
  clears it.
- Near the threshold the sampler can take about 150 ps to resolve. The bench first read `fl` 0.6 periods
  after the sample and caught it half-way (fl at 0.69 V, fu at 0.24 V at 1.383T, tt), so it now reads just
  before the next sample edge. The logic reads `fl_active` through a synchroniser anyway.
