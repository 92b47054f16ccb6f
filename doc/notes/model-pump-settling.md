# Model bench: held-output pump current still settling

The pump bench holds VOUT with a source and starts from the preset node voltages of the whole-circuit benches. The output current then falls for about a microsecond before it settles: at tt, 1.2 V and a 4 V output it reads 24.9, 23.7 and 22.9 uA in the periods that end at 0.3, 0.4 and 0.5 us, and 21.2 uA after 2 us. Each microsecond of the held pump costs about 100 s of CPU time, so four points run to 2 us would take most of the budget of the model bench.

The bench now runs each point to 0.5 us and takes the settled current from the averages of the last three clock periods, assuming one exponential decay (Aitken's extrapolation). At tt this gave 21.1 uA at 4 V and 10.85 uA at 5 V against 21.2 and 10.92 uA after 1.5 to 2 us. At 2 V, where the pump is current-limited, a slower second decay remains and the extrapolated current is about 2% above the value after 1.5 us. A sequence that does not decay (growing or flat) keeps its last period's average.

Two cases broke this first version. At fast and 1.2 V the 3 V point decayed by 0.95 per period, and the extrapolation put it at 15 uA, below the 4 V point, so the fit dropped the current limit and the model's rise came out 21% long. The decay ratio is now capped at 0.75 per period, and the fit refuses currents that do not fall as the output rises. At slow the preset pump first fired only 319 ns after the start, so the fixed windows from 0.2 us averaged idle slots. The windows now count from the first main phase of each point.
