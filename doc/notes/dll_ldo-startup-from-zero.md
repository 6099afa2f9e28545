# dll_ldo: slow start of vreg from zero

With the 20 pF decoupling, a transient that starts from zero with `uic` needs about 8 ns before vreg regulates (tt), because the fully on pass device delivers about 1.4 mA. Presetting vreg alone with `.ic` does not help. The amplifier and bias nodes still start from zero, the driver stays off and Rg holds the pass gate at vdd for about 7 ns, so vreg sags from 0.53 V to 0.49 V under the line before the loop takes over at 8 ns. The line bench therefore gives a regulated figure only after 9 ns. Benches that start from zero must preset the regulator's internal nodes as well (or wait about 8 ns before the line starts). On the chip the regulator is up long before the line is enabled.
