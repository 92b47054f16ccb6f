# Lunboost behavioural model

The model (model/lunboost.py, numpy and scipy) describes the pump as a ladder of five stages charged by a skip-mode loop. It gives the rise time from enable to 3.84 V, the ripple and the average of the regulated output, and a 1000-sample yield at 1.08 V. Its parameters are fitted at each corner by the model bench (model/bench.py), which simulates the blocks at that corner and supply and then runs the model. Nothing is carried over from an earlier run but the phase timing that drives the pump bench (see Pump bench), and the benches share no results.

## Pump

The pump has N = 5 stages and fires one branch per slot of 50 ns (f = 10 MHz). Each stage lifts its input by the kick a = alpha VRAIL, so the open-circuit output is

    Voc = VDD + N a

Each branch of a stage moves a charge C q per period, where q is the stage's excess voltage, so a stage of two branches is a switched-capacitor resistance Rs = 1/(2 f C) and the whole pump has the output resistance

    Rout = N Rs = N / (2 f C)

The fitted Rout also fixes the capacitance that each stage holds, Cs = 2C = N/(f Rout), since the bottom plates of both pumping capacitors sit on low-impedance drivers. During the rise the receiving NMOS is driven only by the stage gain, so each stage also has a current limit Ilim. Stage k carries

    I_k = min(q_k / Rs, Ilim),   q_k = S_(k-1) + a - S_k,   S_0 = VDD, S_N = VOUT

and never conducts backwards. The knee is rounded over 2% of Ilim. With every stage equal, the output current with every slot firing is min((Voc - VOUT)/Rout, Ilim).

## Rise

The rise is integrated with one state per stage output (scipy's solve_ivp):

    Cs dS_k/dt = I_k - I_(k+1)                       for k = 1 to 4
    Cout dVOUT/dt = I_5 - Iload tanh(VOUT/0.2 V) - VOUT Gdiv

Cout is the 20 pF load, the output wire of the top level and the input capacitance of the divider with the discharge stack. Iload is the 5 uA load of the benches and Gdiv the divider's conductance. The states start from the operating point of the idle pump on its loaded output, and the integration starts after the enable delay, from EN to the first main phase. The rise time is the enable delay plus the time to the first crossing of 3.84 V.

The stage states matter. During the rise every stage climbs with VOUT, and part of every slot's charge lifts the stages, so a one-node model with the same pump current gives a rise about a fifth too short (design note: Model: rise too fast with one output node).

## Regulation

The loop is modelled slot by slot. At each strobe the comparator compares VOUT plus its noise with the threshold

    Vth = (Vtrip + Voffset) / (ratio (1 + e))

where Vtrip is the FB level at which the comparator trips, ratio the divider ratio, and Voffset and e the mismatch of a sample. Once the decision has resolved, a fired slot adds a packet of min((Voc - VOUT)/Rout, Ilim) T/Cout with T = 50 ns, and the load and the divider discharge Cout through the whole slot. The regulated average is the time average over 300 slots after 100 slots of settling, and the ripple is the peak-to-peak output over the same slots. A comparator that resolves later than one slot after its strobe is refused.

## Yield

The yield is the share of 1000 samples (numpy generator, seed 1) that meet every specification limit that the model covers: the average output (3.84 to 4.16 V), the ripple (at most 150 mV) and the rise time (at most 12 us). The limits are read from the specification's limits file. Each sample draws a comparator offset and a divider ratio error from normal distributions with the spreads of the mismatch loop, and every strobe draws its own noise. The bench runs the mismatch loop and prints the yield only in runs at 1.08 V, where the specification's row judges it.

## Parameters

Every parameter comes from a block bench of the same run, at the corner, supply and temperature of that run. Only the operating conditions are fixed: the 20 pF and 5 uA load, the 10 MHz clock and the 1.0 V reference of the specification, the output wire load, which is read from the top level's netlist, and the timing of the phases that the pump bench feeds to the drivers.

| parameter | symbol | block bench | how |
|---|---|---|---|
| kick, open-circuit output | a, Voc | pump (core and drivers), VOUT held at 2, 3, 4 and 5 V | least-squares fit of min((Voc - V)/Rout, Ilim) to the four currents |
| output resistance | Rout | same | same |
| current limit | Ilim | same | same |
| alpha | a / VRAIL | same | VRAIL averaged over the held points |
| stage voltages at enable | S_1 to S_5 | enable | operating point of the idle pump with 20 pF, 5 uA and the divider on VOUT |
| enable delay | | enable | EN at 0.6 V to the first main phase DA at 0.5 V |
| divider ratio, divider current, input capacitance | ratio, Gdiv, Cin | divider | operating point at VOUT = 4 V, and an AC analysis at 10 MHz |
| comparator trip point | Vtrip | comparator | FB ramped upward by 0.5 mV per strobe, midpoint of the two strobes around the trip |
| resolution time | | comparator | strobe to FIRE with 5 mV at FB, the slower of both directions |
| offset and ratio spreads | sigma of Voffset and e | mismatch | 16 samples, seeds 1 to 16, FB ramped by 1 mV per strobe |
| comparator noise | | divider | .noise estimate, see below |

The settled current of each pump point is extrapolated from the averages of the last three clock periods, assuming one exponential decay whose ratio per period is taken as at most 0.75 (design note: Model bench: held-output pump current still settling). The comparator, divider and mismatch benches load FB with the divider and the discharge stack, and bias the comparator from cp_bias.

The mismatch samples use the kit's mismatch sections of the corner's models (for example mos_tt_mismatch and res_typ_mismatch) with ngspice's seed option, as the specification's mismatch row does. Every unit resistor of the divider and every device of the comparator is its own instance and draws its own mismatch.

## Pump bench

The pump points simulate the drawn core, extracted as signoff supplies it, with its four drivers (cp_driver on DA and DB, cp_driver_aux on DC and DD) on the rail of cp_rail, which regulates VRAIL to VREF. cp_bias biases the rail, and IDLE is held low through a kit inverter. VDD comes through 1 Ohm and VREF through 10 kOhm, as in the whole-circuit benches, and VOUT is held by a source through 1 Ohm. The phase generator is not simulated, so a point holds about 205 MOS instead of about 470 for the whole pump.

The extracted core holds the phase lines along its five stages (172 and 170 fF on DA and DB, 71 fF on DC and DD, Pump core layout document). The bench therefore adds only 20 fF on each of DA to DD for the short run from a driver to the edge of the core. cp_pump, which the whole-circuit benches use, still carries its earlier estimates of 120 and 100 fF for the lines along the stages. PA to PD carry 10 fF each and VRAIL 150 fF, as in cp_pump.

PA to PD come from pulse sources with 0.1 ns edges through the kit gates that drive them in the phase generator, sg13g2_and2_1 for the main phases and sg13g2_nand2_1 for the auxiliary ones, each with its second input tied to VDD. Every slot fires and the branches alternate, A in the slots opened by a CLK rise and B in those opened by a CLK fall, as in the timing bench. In each slot the auxiliary phase of the previous branch returns high, its main phase falls, the new main phase rises after the turn-off interval, and the new auxiliary phase falls. The first slot opens 50 ns after the start. The phase edges are placed at these times after the CLK edge that opens the slot, all at half VDD:

| corner | slot opened by | auxiliary return | main fall | main rise | auxiliary fall |
|---|---|---|---|---|---|
| tt | CLK rise | 0.425 ns | 8.164 ns | 14.397 ns | 16.589 ns |
| tt | CLK fall | 0.406 ns | 9.144 ns | 15.598 ns | 17.776 ns |
| slow | CLK rise | 0.663 ns | 10.347 ns | 17.937 ns | 20.972 ns |
| slow | CLK fall | 0.618 ns | 11.508 ns | 19.312 ns | 22.261 ns |
| fast | CLK rise | 0.289 ns | 6.602 ns | 11.872 ns | 13.466 ns |
| fast | CLK fall | 0.274 ns | 7.246 ns | 12.809 ns | 14.393 ns |

The times were measured at the phase generator's outputs in a copy of the timing bench with PA to PD saved and the run cut at 1.32 us, at tt, slow and fast on commit 373c2c6, whose phase generator and drivers are those of the sign-off run of commit 2afe8c3. At the driver outputs, into the timing bench's lumped loads, the copy gives the figures of the timing bench in that sign-off run:

| corner | turn-off interval | auxiliary fall after the main mid-point | auxiliary return ahead of the main fall |
|---|---|---|---|
| tt | 3.49 to 3.71 ns | 1.59 to 1.60 ns | 5.13 to 6.14 ns |
| slow | 4.26 to 4.49 ns | 2.19 to 2.28 ns | 6.44 to 7.67 ns |
| fast | 2.99 to 3.27 ns | 1.13 to 1.14 ns | 4.22 to 4.89 ns |

The last column runs from the auxiliary phase at 90% of VRAIL to its main phase at 90% of VRAIL. In the copy the generator's outputs swing from 0 V to VDD with at most 23 mV of overshoot and 41 mV of undershoot, both at slow. Their 10 to 90% edges over the three corners are 0.11 to 0.17 ns for a main rise, 0.07 to 0.11 ns for a main fall, 0.27 to 0.37 ns for an auxiliary fall and 0.06 to 0.12 ns for an auxiliary return. In a copy of the 4 V pump deck at tt and 1.2 V with the phases saved, the bench's gates give 0.09, 0.07, 0.12 and 0.09 ns, so the auxiliary fall at the driver input is faster than the generator's, while the auxiliary driver's edge at the core (about 1.1 ns at tt) is set by its own output stage. The gates delay every phase by 0.07 to 0.12 ns, which changes the turn-off interval and the auxiliary delay at the driver inputs by less than 0.03 ns. The runs at 1.08 V at tt and fast use the timing of the corner's own supply, since the timing bench runs only there, and the phase generator's timing at 1.08 V at those corners has not been measured.

Each point starts from the preset node voltages of the whole-circuit benches (benches/preset.inc without its phase generator lines) and runs until 0.5 us after its first main phase, with the settled current taken as described above. The enable bench still simulates the whole pump (cp_pump with cp_bias), because the enable delay is the phase generator's own. It starts from the idle operating point with the load and the divider on VOUT, raises EN at 100 ns and stops at the first main phase, about 515 ns, for about 45 s of CPU time.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the comparator noise is an estimate from .noise. The divider bench runs .noise from VOUT to the preamp output (O2B - O2A) with the preamp running and the latch at rest, from 10 kHz to 10 GHz with the Sparse solver (KLU breaks .noise). The integrated output noise, divided by the gain from VOUT at 10 kHz, is taken as the noise at VOUT of each decision. It counts the divider's resistors, the preamp and the reference's source resistance. At tt the input-referred density at 25 kHz is 0.59 uV/sqrt(Hz) at VOUT, which is the thermal noise of the divider's 1.31 MOhm seen at FB, times four, so the kit's rhigh model does make noise in .noise. The latch's own noise is not counted, and each strobe draws independent noise, which holds while the preamp's bandwidth (about 100 MHz) is well above the 20 MHz strobe rate.

## Bench

The model bench is the command bench "model" of the sign-off configuration (`python3 model/bench.py`). It writes its decks and logs into its run folder, includes the corner's models and the cells' netlists that signoff supplies, and exits with an error when any simulation fails or any figure is missing or not a number. At the corner's own supply (1.2 V at tt, 1.08 V at slow, 1.32 V at fast) it also runs the rise bench's own circuit and sources (benches/rise.sp, with the sequencer in d_cosim), stopped once VOUT passes 3.9 V, and prints rise_error_pct = 100 |t_model - t_transistor| / t_transistor. At any other supply it skips the transistor rise. signoff also runs the rows at 1.08 V (model_yield and model_vout_avg) in their own folder at slow, named slow_vdd_1.08, where the supply is the corner's own, and the bench skips the transistor rise in a folder named that way. Under any other name the rise runs, so a change of naming costs CPU time but drops no figure.

| figure | meaning |
|---|---|
| rise_us | model rise time, enable to 3.84 V |
| rise_transistor_us | transistor rise time of the same run |
| rise_error_pct | model against transistor rise |
| vout_avg_v, ripple_mv | model regulation without mismatch |
| yield_pct | model yield of 1000 samples, runs at 1.08 V only |
| kick_v, alpha, voc_v, rout_kohm, current_limit_ua | fitted pump |
| pump_2v_ua to pump_5v_ua | held-output currents |
| enable_delay_ns, ratio, divider_ua, offset_mv, resolve_ns | block figures |
| offset_sigma_mv, ratio_sigma_pct | mismatch spreads, runs at 1.08 V only |
| noise_estimate_mv | comparator noise at VOUT, .noise estimate |
| cpu_NAME_s, cpu_s | CPU time of each deck and of all of them |

## Results

The figures below come from the model bench of commit 4a1fe39, run as `signoff sim signoff/lunboost.toml model --corner C -j 1` for C = tt, slow and fast. That command runs each corner at its own supply and again at 1.08 V for the rows that set it, which at slow is the same supply. The pump core is the netlist extracted from its layout and the other blocks are schematics with estimated wire loads. The transistor rise is the rise bench's circuit in the same run.

| figure | tt, 1.2 V | slow, 1.08 V | fast, 1.32 V |
|---|---|---|---|
| model rise time | 4.590 us | 5.182 us | 4.474 us |
| transistor rise time | 4.767 us | 5.421 us | 4.564 us |
| rise_error_pct (model_rise, at most 15%) | 3.71% | 4.41% | 1.97% |
| regulated average, model | 4.019 V | 4.018 V | 4.016 V |
| ripple, model | 65.3 mV | 61.9 mV | 64.7 mV |
| open-circuit output Voc | 6.116 V | 6.098 V | 6.202 V |
| kick a | 0.983 V | 1.004 V | 0.976 V |
| output resistance Rout | 101.9 kOhm | 107.5 kOhm | 107.4 kOhm |
| current limit Ilim | 33.6 uA | 30.9 uA | 34.6 uA |
| held currents at 2, 3, 4, 5 V | 33.6, 30.2, 21.1, 10.9 uA | 30.9, 28.0, 20.4, 10.1 uA | 34.6, 29.8, 20.5, 11.2 uA |
| enable delay | 414.6 ns | 418.0 ns | 412.0 ns |
| comparator offset, resolution time | -0.11 mV, 0.54 ns | +0.09 mV, 0.91 ns | -0.34 mV, 0.36 ns |
| comparator noise at VOUT, .noise estimate | 1.21 mV | 1.13 mV | 1.37 mV |

At 1.08 V, which the rows model_yield and model_vout_avg set:

| figure | tt, 1.08 V | slow, 1.08 V | fast, 1.08 V |
|---|---|---|---|
| regulated average, model (model_vout_avg, 3.84 to 4.16 V) | 4.018 V | 4.018 V | 4.014 V |
| ripple, model | 62.5 mV | 61.9 mV | 61.1 mV |
| rise time, model | 4.776 us | 5.182 us | 4.809 us |
| yield of 1000 samples (model_yield, at least 99.5%) | 100% | 100% | 100% |
| offset sigma, 16 samples | 2.37 mV | 2.31 mV | 2.49 mV |
| ratio sigma, 16 samples | 0.169% | 0.169% | 0.169% |
| comparator noise at VOUT, .noise estimate | 1.26 mV | 1.13 mV | 1.47 mV |
| Voc, Rout, Ilim | 5.948 V, 100.3 kOhm, 32.8 uA | as above | 5.989 V, 113.6 kOhm, 33.3 uA |

The transistor benches of the sign-off run of commit 9b2ff0b gave a ripple of 58.0, 56.0 and 55.7 mV and an average of 4.013, 4.012 and 4.011 V at tt, slow and fast, so the model's ripple is 11 to 16% high and its average 5 to 6 mV high. The spreads of the mismatch loop at tt and 1.08 V refer to an output sigma of 11.6 mV (four times the offset sigma and 4 V times the ratio sigma, added in quadrature), against 10.3 mV from the 30 samples of the transistor mismatch row in that run.

### Block bench against the whole pump

The same bench with the pump points simulated on the whole pump (cp_pump with cp_bias, the phase generator included) was run as above on commit 373c2c6. Its fit and that of the block bench:

| figure | pump of | tt, 1.2 V | slow, 1.08 V | fast, 1.32 V | tt, 1.08 V | fast, 1.08 V |
|---|---|---|---|---|---|---|
| held currents at 2, 3, 4, 5 V | whole pump | 33.55, 30.19, 21.04, 10.84 uA | 30.82, 28.01, 20.34, 10.01 uA | 34.56, 29.81, 20.48, 11.19 uA | 32.91, 29.32, 19.54, 9.39 uA | 33.32, 26.11, 17.80, 8.65 uA |
| | block bench | 33.62, 30.21, 21.14, 10.91 uA | 30.90, 27.98, 20.38, 10.11 uA | 34.62, 29.84, 20.48, 11.20 uA | 32.83, 29.29, 19.54, 9.45 uA | 33.29, 26.04, 17.76, 8.68 uA |
| kick a | whole pump | 0.9815 V | 0.9995 V | 0.9764 V | 0.9715 V | 0.9800 V |
| | block bench | 0.9832 V | 1.0035 V | 0.9764 V | 0.9737 V | 0.9819 V |
| open-circuit output Voc | whole pump | 6.107 V | 6.077 V | 6.202 V | 5.938 V | 5.980 V |
| | block bench | 6.116 V | 6.098 V | 6.202 V | 5.948 V | 5.989 V |
| output resistance Rout | whole pump | 101.8 kOhm | 106.6 kOhm | 107.4 kOhm | 99.7 kOhm | 112.9 kOhm |
| | block bench | 101.9 kOhm | 107.5 kOhm | 107.4 kOhm | 100.3 kOhm | 113.6 kOhm |
| current limit Ilim | whole pump | 33.5 uA | 30.8 uA | 34.6 uA | 32.9 uA | 33.4 uA |
| | block bench | 33.6 uA | 30.9 uA | 34.6 uA | 32.8 uA | 33.3 uA |

The held currents agree within 1.1%, Voc within 21 mV and Rout within 0.9%. rise_error_pct moves from 3.44, 3.92 and 1.83% to 3.71, 4.41 and 1.97%, and vout_avg_v at 1.08 V from 4.017, 4.019 and 4.013 V to 4.018, 4.018 and 4.014 V. The model's ripple at fast and 1.08 V went from 47.9 to 61.1 mV. That figure is not robust in the model: with the other parameters of that run, a change of the kick by 1 mV moves the ripple between 47 and 62 mV, because the slot-by-slot loop settles into a different firing pattern.

### CPU time

CPU time of each deck in seconds, from the cpu_*_s figures of the two runs, taken while other simulations shared the 8 cores. The rise deck is the same in both, so its spread (707 against 798 s at tt) shows the effect of the load.

| deck | code | tt, 1.2 V | slow, 1.08 V | fast, 1.32 V | tt, 1.08 V | slow, 1.08 V, row run | fast, 1.08 V |
|---|---|---|---|---|---|---|---|
| four pump points | whole pump | 220.5 | 335.8 | 232.6 | 217.7 | 335.0 | 223.5 |
| | block bench | 64.8 | 59.0 | 56.0 | 62.7 | 60.1 | 55.3 |
| enable | whole pump | 43.5 | 44.9 | 50.8 | 44.4 | 46.0 | 36.6 |
| | block bench | 46.1 | 39.9 | 41.5 | 46.3 | 41.1 | 38.0 |
| mismatch loop | whole pump | | 145.0 | | 122.6 | 146.0 | 119.2 |
| | block bench | | 120.5 | | 134.1 | 119.8 | 120.7 |
| transistor rise | whole pump | 707.3 | 919.6 | 637.3 | | | |
| | block bench | 797.7 | 751.1 | 614.7 | | | |
| whole bench (cpu_s) | whole pump | 984.6 | 1456.6 | 933.9 | 396.8 | 538.2 | 390.3 |
| | block bench | 921.3 | 981.3 | 724.1 | 255.1 | 232.4 | 224.8 |

The divider and comparator decks take 11 to 13 s together. A pump point now takes 14 to 16 s of CPU against 49 to 92 s, because it holds the core, drivers, rail and bias alone (about 205 MOS), and its first main phase comes 62 to 68 ns after the start, where the whole pump took 13 to 319 ns. The six runs of the bench took 3339 s of CPU against 4700 s, and the pump fit 358 s against 1565 s. What remains is the transistor rise (more than three quarters of a run at the corners' own supplies) and the mismatch loop (about half of a run at 1.08 V).

## Planted fault

The fault divider_unit_short (tests/faults/divider_unit_short.patch) mislabels the lower end of the bottom divider section, so one unit resistor of 64 is bypassed and FB takes 15/63 of VOUT. The divider bench then measures a ratio of 0.2380, the comparator benches centre their ramps on it, and the model regulates near 4.2 V, so the project's row model_vout_avg (3.84 to 4.16 V at 1.08 V) fails. `make model-fault` runs it on sweeps/model_fault.toml, which holds only the model bench, that row and the fault, with the corners, options and extracted core of signoff/lunboost.toml. The fault is also an entry of signoff/lunboost.toml, so the sign-off in CI runs it.

| run | tt, 1.08 V | slow, 1.08 V | fast, 1.08 V | result |
|---|---|---|---|---|
| clean | 4.018 V | 4.018 V | 4.014 V | row met |
| divider_unit_short | 4.216 V | 4.218 V | 4.212 V | row failed, fault caught |

Both rows of the table come from `signoff run sweeps/model_fault.toml --only faults -j 1` with the code of commit 4a1fe39, which took 1346 s of wall time. Each of the six runs took 217 to 228 s of CPU time.
