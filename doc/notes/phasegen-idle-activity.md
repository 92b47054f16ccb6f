# Phase generator: switching in idle

In idle the CLK input kept running through C0 and C0N into the first delay cell, the strobe and auxiliary windows and the HALF stage. IDLE pulls NBIAS low, which turns off the tail of the delay-bias amplifier, but the amplifier's output BGATE is then left floating on C401 at its operating level (0.813 to 0.814 V at tt in idle, 0.812 V while firing). M406 and M407 keep the set current, so every delay cell runs at full current and each CLK edge still ran the whole slot sequence: the ramps and level shifters, C1, C2 and C3 (8.5, 14.7 and 17.0 ns after the edge at tt), MWIN0, GAP and MWIN, and the slot flip-flops that they clock. None of it reached the outputs, because READYN holds GA and GB low in idle. In a whole-circuit run these edges set about 40 time points per 2 ns near 0, 8 and 14 ns after each CLK edge.

## Clock gate

The kit inverter that made C0N from CLK is now a NAND of CLK and ENL (M131 to M134), and ENL is IDLE inverted, taken by a clocked inverter only while CLK is low (M135 to M138). C0 is therefore held low and C0N high through idle, and the whole delay chain and the slot clocks stop. The gate opens and closes only in a CLK low half, when C0 is low anyway, so it never shortens a C0 pulse. M139 holds ENL high while CLK is high in operation, also with CLK stopped. The sheet holds 292 MOS with its kit cells expanded, against 285.

IDLE still falls as soon as EN rises (it is the NOR of REQ, RUN and RUN2), which starts the bias and the rail as before. The first C0 rise after idle is the first CLK rise after IDLE has fallen, as it was, so HALF, COUNT and READY keep their timing. A first NAND with two 1.12u PMOS and two 1.48u NMOS made the rising C0 edge 46 ps earlier and the falling edge 23 ps later than before, which lengthened the C0 high half by 70 ps and every second main phase by as much. With 1u NMOS and a 0.3u PMOS on ENL (M132 only holds C0N high in idle) both C0 edges are 8 to 12 ps later than with the inv_1 (hand-run deck of the timing bench at tt), and the C0 high half is within 4 ps of its old width.

When IDLE falls within a few tenths of a nanosecond before a CLK rise, M136 turns off while ENL is rising. In a hand-run deck with IDLE falling 0.32 ns before the CLK mid-point, ENL stopped at 0.44 V for the CLK high half while M132 held C0N above 1.17 V, and ENL rose when CLK fell. If ENL stops higher, C0N starts to fall and turns M139 on, which pulls ENL high, so C0 can only rise late in that half and never falls back. Either way the first C0 rise is still more than 300 ns before READY, and GA and GB are held low until then.

## Results

The timing bench was run with `signoff sim` at each corner on commit b914087 (before) and on commit 27c1bf4 (after). Every figure that the bench prints matches to the printed rounding or within 0.04 ns and 0.04 uA, and the bias loop figures are unchanged.

| figure | tt before / after | slow before / after | fast before / after |
|---|---|---|---|
| turnoff_min_ns / turnoff_max_ns | 3.491 / 3.712, 3.491 / 3.709 | 4.264 / 4.490, 4.265 / 4.492 | 2.988 / 3.272, 2.988 / 3.272 |
| overlap_ns | 1.593, 1.594 | 2.188, 2.188 | 1.133, 1.133 |
| edge_min_ns / edge_max_ns | 2.652 / 3.167, 2.652 / 3.167 | 3.223 / 3.844, 3.223 / 3.844 | 2.060 / 2.609, 2.060 / 2.609 |
| strobe_to_sample_ns | 7.716, 7.713 | 9.637, 9.636 | 6.304, 6.302 |
| sequence_ns | 21.96, 21.97 | 27.36, 27.37 | 17.89, 17.90 |
| idle_delay_ns | 55.06, 55.08 | 57.65, 57.67 | 53.07, 53.08 |
| idle_main_max_v | 5.0e-07, 5.0e-07 | 3.0e-07, 2.9e-07 | 3.1e-05, 3.1e-05 |
| idle_aux_min_v | 0.999, 1.001 | 0.992, 0.993 | 1.002, 1.005 |
| alternation, skip and unfinished-slot errors | 0, 0 | 0, 0 | 0, 0 |
| idd_ua | 17.28, 17.31 | 12.90, 12.91 | 28.24, 28.27 |
| bias_start_ns | 46.45, 46.45 | 163.0, 163.0 | 18.03, 18.03 |
| CPU time (s) | 161, 177 | 160, 149 | 152, 141 |

The bench holds only about 200 ns of idle, so its CPU time moves with the load of the machine, not with the change. The startup bench simulates cp_bias alone, without the phase generator, and gives ibias_ratio 1.000 at tt, slow and fast on commit 27c1bf4, as in the sign-off run of 2afe8c3.

The supply current of the generator in idle was taken from a transient, in a hand-run deck with the timing bench's drivers at tt, EN falling at 725 ns, DIS rising at 1000 ns, and the average over 1.2 to 2.0 us, on b914087 and 27c1bf4.

| current in idle | before | after |
|---|---|---|
| VDD (generator and cp_bias) | 8.25 uA | 4.89 uA |
| VRAIL (delay cells and PCELL) | 5.44 uA | 2.65 uA |

What remains is the static current of M406, M407 and M409, about 2.7 uA each, because BGATE still floats at its operating level.

A copy of the re-enable bench, cut to 2 us of idle (reset, then a discharge request at 0.5 us, DIS high from 0.503 us) with `tran 0.25n 2u`, was run with `signoff sim` at tt through a scratch configuration holding the sign-off's limits, cells and options.

| whole circuit, 2 us idle at tt | before (b914087) | after (27c1bf4) |
|---|---|---|
| time points | 14004 | 8849 |
| points per microsecond, 1 to 2 us | 6962 | 4391 |
| total analysis time | 194 s | 64 s |
| VOUT at 2 us, auxiliary minimum after 1 us | 1.4264 V, 0.993 V | 1.4263 V, 0.995 V |

After the change the points sit only on the CLK edges and at the 0.25 ns maximum step. Both runs shared the machine with other simulations, so the times compare only roughly.

The exit from idle was run by hand with the timing bench's drivers at tt: twelve re-enables after 230 to 320 ns of idle, every slot firing once READY is high. Eight EN rises were placed at seeded random phases (13.44, 84.74, 76.38, 25.51, 49.54, 44.95, 65.16 and 78.87 ns into the period), and four with IDLE falling 0.9 to 0.3 ns before the mid-point of a CLK rise. In every case READY rose 302 to 402 ns after EN (at the eight random phases within 0.1 ns of the same deck on b914087), the first main phase rose 13.8 ns after READY, and no main phases overlapped. The narrowest C0 pulse was 49.98 ns, the narrowest main phase 42.56 ns (42.67 ns at the driver output, against 42.57 and 42.68 ns before the change in the same deck), and the narrowest auxiliary low pulse 32.64 ns. The main phases alternate between 42.56 and 44.78 ns, as before.

The floating BGATE is left as it is. Turning the bias off in idle would change the state from which the bias starts after idle, and the cells would then leave their ramp nodes floating through idle.
