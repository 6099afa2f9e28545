# Model: loop bandwidth at 4 GHz after the regulator change

The level-shift regulator moved its fitted pole from 1.4 to 1.9 GHz up to 2.9 to 5.6 GHz at tt, and cut the
lag the model puts between `vctrl` and the line from 43.6 to 36.9 ps. With the new restorers and stages the
model bench at tt then gave a bandwidth of 0.1046 of the input at 4 GHz (cells with the first level-shift
regulator) and 0.1085 (with 3.1 pF on `vreg` and the extra first stage), against at most 0.1
(`signoff sim signoff/capvane.toml model --corner tt`, schematic fit).

A fifth 240-fin PMOS gate on the filter brings it to 0.0836 at tt, with 0.0491 at ss_hot at 4 GHz as the
lowest figure (at least 0.025). We added gate capacitance rather than a larger `Cfilt`, because the gate keeps
the shape that follows the line's gain and does not follow `cap_scale`.
