# Regulator bandwidth ratio: the loop's bandwidth from the sampled loop

The regulator's row compares its narrowest bandwidth with the loop's. The line bench took the loop's
bandwidth as beta times the input frequency over 2 pi. For the sampled loop e[n+1] = (1 - beta) e[n] that
reads low: at beta 0.157 (band 1 at `vmid`, ss_hot) it gave 100.1 MHz where the loop's own -3 dB point lies
at 109.2 MHz, and at beta 0.456 it would read 27% low. The ratio was therefore optimistic by about 9% at
ss_hot.

The bench now takes the -3 dB point of the sampled loop in closed form (`regulator.sampled_bandwidth`),
which gives f_in/40 at beta 0.145 and f_in/10 at beta 0.456, the limits that the bandwidth rows rest on.

| corner | loop bandwidth before / after (MHz) | bandwidth ratio before / after |
|---|---|---|
| tt | 118.4 / 131.4 | 24.37 / 21.95 |
| ss_hot | 100.1 / 109.2 | 2.266 / 2.078 |
| ff_cold | 123.9 / 138.3 | 71.26 / 63.83 |

Before is the CI run of ddcebfd. After is `signoff sim` of the line bench at each corner on 638268f
(schematic, CAPVANE_JOBS=2), where every other line and regulator figure read the same. The row still holds
at ss_hot with 4% to spare, so the doubled-wire study must show that margin.
