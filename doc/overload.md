# Overload and -6 dBFS runs on transistors

Both runs simulate the whole modulator from its schematic at ss_cold (ss MOS, wcs resistors and capacitors, 1.08 V, −40 °C), with the bias block, the ladder and the clock generator inside circuit/sdm.spice. Each input side is driven through 1 kΩ, the clock through 50 Ω with 2 ns edges, and the controls through 1 kΩ. CAL is held low and the trim is fixed at code 32. RSTI is released early in phase 1 of cycle 8. The bit and both integrator outputs are read at mid phase 2 of every cycle, which is where the driver samples D. x1 and x2 are given as the differential output and as each side against VCM. These runs are outside CI, and no row of the specification judges them.

## 1 Runs

The commands and the cost of both runs are given in the table below. Both ran on the work tree of commit f67d7cf with the decks, jerkfree/overload.py and the two Makefile targets added but not yet committed, so the trim still had no joined units at code 32 (datasheet, section 4.2).

| item | overload | -6 dBFS tone |
|---|---|---|
| command | `make overload` | `make sixdb` |
| deck | benches/overload.sp | benches/sixdb.sp |
| cycles | 712 (8 reset, 64 overload, 128 allowed for recovery, 512 counted) | 784 (8 reset, 776 of the tone) |
| CPU time | 2340 s, 3.29 s a cycle | 2377 s, 3.03 s a cycle |
| driver stops | 4, in cycles 32, 400, 633 and 696 | none |
| run folder | build/overload | build/sixdb |

Every stop was 'timestep too small' at node vdd, 9 to 43 ns after a CLK falling edge. The driver went on from the mid-phase-2 state before each stop with its first fallback setting (10 ns largest step) for 16 cycles, then with the plain one, and the record is complete.

## 2 Overload and recovery

The input is +0.6 V differential (120 % of full scale) from the start and for 64 cycles after the reset, then +0.125 V from cycle 72. The normal range of each integrator is the span of its differential output over the last 256 cycles, widened by 10 % of that span on each side. Recovery is the number of cycles from cycle 72 until x1 and x2 both stay inside their normal ranges to the end of the record. The ones-density is counted over the 512 cycles that start there and is compared with the ideal 0.625. The figures are given in the table below, in mV unless a unit is stated.

| figure | x1 | x2 |
|---|---|---|
| differential, highest during the overload (cycles 8 to 71) | 741.3 | 1034.8 |
| differential, lowest during the overload | 25.2 | 0.0 |
| a side against VCM, highest during the overload | 481.4 | 474.2 |
| a side against VCM, lowest during the overload | −260.3 | −560.8 |
| differential, highest after the step (cycles 72 to 711) | 638.4 | 1034.8 |
| differential, lowest after the step | −747.4 | −502.8 |
| a side against VCM, highest after the step | 481.8 | 474.2 |
| a side against VCM, lowest after the step | −266.2 | −560.9 |
| normal range, differential | −233.7 to 216.4 | −44.7 to 60.3 |
| recovery | 50 cycles | |
| ones-density, cycles 122 to 633 | 0.623047 (319 of 512) | |
| error against 0.625 | 0.195 % | |

In overload x2 rests at 1.035 V differential with its negative side 39 mV above ground, and x1 rests at 591 mV differential with its positive side at 1.081 V, which is the supply. The x2 figure after the step is the tail of the overload, since x2 stays clipped until cycle 83. x1 then swings once to −747 mV and back to +638 mV before the loop settles, and both integrators are inside their normal ranges from cycle 122 on. The density error of 0.195 % is one bit in 512. The 512 cycles after the whole allowance (cycles 200 to 711) give exactly 0.625.

## 3 -6 dBFS tone

The input is a 2 kHz tone of 0.25 V differential peak, held at zero through the reset and started at zero phase in cycle 8. The PWL source has one point a cycle at the end of phase 1, so the sampled input is the tone itself. The ideal loop (jerkfree.model.Modulator with model.ideal_parameters(), no noise) was run on the same input samples with its integrators held at zero for the same 8 cycles. The peaks over cycles 8 to 783 are given in the table below, in mV.

| figure | transistors | ideal loop |
|---|---|---|
| x1 differential, highest | 210.9 | 202.0 |
| x1 differential, lowest | −193.3 | −193.2 |
| x1 a side against VCM, highest | 192.8 | |
| x1 a side against VCM, lowest | −67.5 | |
| x2 differential, highest | 91.2 | 80.7 |
| x2 differential, lowest | −63.9 | −67.1 |
| x2 a side against VCM, highest | 53.2 | |
| x2 a side against VCM, lowest | −38.1 | |

The ideal loop has no side, so its figures a side would be half the differential ones. The highest x1 side figure falls in cycle 8, while the x1 common mode is still 131 mV above VCM after the reset. The common mode settles to about 36 mV above VCM by cycle 50 and stays there (37 mV in the overload run), and from cycle 50 on the x1 sides stay between −67.5 and 143.4 mV. The ones-density over cycles 8 to 783 is 0.5 for both.

## 4 Not run

Both runs were made once, at ss_cold only, and on the schematic of every block. The extracted ota1 and int1_sc, the tt and ff_hot corners and the crossings were not run. Neither was an overload of negative sign, another overload level or length, nor a tone of another level or frequency. The ideal loop has no integrator limit and diverges above full scale, so the overload run has no model figures beside it. The 784 cycles of the tone are too few for an SNDR figure.
