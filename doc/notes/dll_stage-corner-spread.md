# dll_stage: corner spread of the fastest band

A first stage with lvt l=40n inverters and a fixed ideal 2.4 fF capacitor on each output gave a band 0 line delay at vreg 0.6 V of 312 ps at ss_hot and 131 ps at ff_cold. That ratio of 2.4 cannot fit between 125 ps and 250 ps, which allow 2.0. Part of it was the fixed capacitor moving with `cap_scale` (1.2 against 0.8), the rest the lvt threshold against a 0.6 V supply. The inverters are now slvt and the fixed load is an lvt gate of 20 fins on each output, which brought the ratio to about 1.5 (211 ps against 140 ps).
