# Lunboost behavioural model

The model (model/lunboost.py, numpy and scipy) describes the pump as a ladder of five stages charged by a skip-mode loop. It gives the rise time from enable to 3.84 V, the ripple and the average of the regulated output, and a 1000-sample yield at 1.08 V. Its parameters are fitted at each corner by the model bench (model/bench.py), which simulates the blocks at that corner and supply and then runs the model. Nothing is carried over from an earlier run, and the benches share no results.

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

Every parameter comes from a block bench of the same run, at the corner, supply and temperature of that run. Only the operating conditions are fixed: the 20 pF and 5 uA load, the 10 MHz clock and the 1.0 V reference of the specification, and the output wire load, which is read from the top level's netlist.

| parameter | symbol | block bench | how |
|---|---|---|---|
| kick, open-circuit output | a, Voc | pump held at 2, 3, 4 and 5 V | least-squares fit of min((Voc - V)/Rout, Ilim) to the four currents |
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

The pump benches drive the real phase generator, rail, drivers and core (cp_pump with cp_bias) from the clock, reference and supply sources of the whole-circuit benches, with FIRE held high and VOUT held by a source. Each point starts from the preset node voltages and runs until 0.5 us after its first main phase. The settled current is extrapolated from the averages of the last three clock periods, assuming one exponential decay whose ratio per period is taken as at most 0.75 (design note: Model bench: held-output pump current still settling). The comparator, divider and mismatch benches load FB with the divider and the discharge stack, and bias the comparator from cp_bias.

The mismatch samples use the kit's mismatch sections of the corner's models (for example mos_tt_mismatch and res_typ_mismatch) with ngspice's seed option, as the specification's mismatch row does. Every unit resistor of the divider and every device of the comparator is its own instance and draws its own mismatch.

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

The figures below come from one run of the model bench, `signoff sim signoff/lunboost.toml model --corner tt,slow,fast -j 3` of commit 85b5e6c. That command runs each corner at its own supply and again at 1.08 V for the rows that set it, which at slow is the same supply. The pump core is the netlist extracted from its layout and the other blocks are schematics with estimated wire loads. The transistor rise is the rise bench's circuit in the same run.

| figure | tt, 1.2 V | slow, 1.08 V | fast, 1.32 V |
|---|---|---|---|
| model rise time | 4.604 us | 5.208 us | 4.480 us |
| transistor rise time | 4.767 us | 5.421 us | 4.564 us |
| rise_error_pct (model_rise, at most 15%) | 3.44% | 3.92% | 1.83% |
| regulated average, model | 4.019 V | 4.019 V | 4.015 V |
| ripple, model | 66.5 mV | 60.8 mV | 64.6 mV |
| open-circuit output Voc | 6.107 V | 6.077 V | 6.202 V |
| kick a | 0.981 V | 0.999 V | 0.976 V |
| output resistance Rout | 101.8 kOhm | 106.6 kOhm | 107.4 kOhm |
| current limit Ilim | 33.5 uA | 30.8 uA | 34.6 uA |
| held currents at 2, 3, 4, 5 V | 33.5, 30.2, 21.0, 10.8 uA | 30.8, 28.0, 20.3, 10.0 uA | 34.6, 29.8, 20.5, 11.2 uA |
| enable delay | 414.6 ns | 418.0 ns | 412.0 ns |
| comparator offset, resolution time | -0.11 mV, 0.54 ns | +0.09 mV, 0.91 ns | -0.34 mV, 0.36 ns |
| comparator noise at VOUT, .noise estimate | 1.21 mV | 1.13 mV | 1.37 mV |
| CPU time of the bench, of which the transistor rise | 1096 s, 813 s | 1594 s, 1068 s | 1031 s, 761 s |

At 1.08 V, which the rows model_yield and model_vout_avg set:

| figure | tt, 1.08 V | slow, 1.08 V | fast, 1.08 V |
|---|---|---|---|
| regulated average, model (model_vout_avg, 3.84 to 4.16 V) | 4.017 V | 4.019 V | 4.013 V |
| ripple, model | 63.5 mV | 60.8 mV | 47.9 mV |
| rise time, model | 4.772 us | 5.208 us | 4.807 us |
| yield of 1000 samples (model_yield, at least 99.5%) | 100% | 100% | 100% |
| offset sigma, 16 samples | 2.37 mV | 2.31 mV | 2.49 mV |
| ratio sigma, 16 samples | 0.169% | 0.169% | 0.169% |
| comparator noise at VOUT, .noise estimate | 1.26 mV | 1.13 mV | 1.47 mV |
| Voc, Rout, Ilim | 5.938 V, 99.7 kOhm, 32.9 uA | as above | 5.980 V, 112.9 kOhm, 33.4 uA |
| CPU time of the bench, of which the mismatch loop | 491 s, 156 s | 622 s, 140 s | 503 s, 135 s |

The transistor benches of the sign-off run of commit 9b2ff0b gave a ripple of 58.0, 56.0 and 55.7 mV and an average of 4.013, 4.012 and 4.011 V at tt, slow and fast, so the model's ripple is 9 to 16% high and its average 4 to 7 mV high. The spreads of the mismatch loop at tt and 1.08 V refer to an output sigma of 11.6 mV (four times the offset sigma and 4 V times the ratio sigma, added in quadrature), against 10.3 mV from the 30 samples of the transistor mismatch row in that run.

The CPU times were taken while other simulations shared the 8 cores. The bench takes 8 to 10 minutes of CPU at 1.08 V and 17 to 27 minutes at the corners' own supplies, above the 5 and 20 minutes aimed at. The four held-output pump points take about half of a run at 1.08 V and the 16 mismatch samples about a quarter.

## Planted fault

The fault divider_unit_short (tests/faults/divider_unit_short.patch) mislabels the lower end of the bottom divider section, so one unit resistor of 64 is bypassed and FB takes 15/63 of VOUT. The divider bench then measures a ratio of 0.2380, the comparator benches centre their ramps on it, and the model regulates near 4.2 V, so the project's row model_vout_avg (3.84 to 4.16 V at 1.08 V) fails. `make model-fault` runs it on sweeps/model_fault.toml, which holds only the model bench, that row and the fault, with the corners, options and extracted core of signoff/lunboost.toml. The fault is also an entry of signoff/lunboost.toml, so the sign-off in CI runs it.

| run | tt, 1.08 V | slow, 1.08 V | fast, 1.08 V | result |
|---|---|---|---|---|
| clean | 4.017 V | 4.019 V | 4.013 V | row met |
| divider_unit_short | 4.217 V | 4.218 V | 4.212 V | row failed, fault caught |

Both rows of the table come from `signoff run --only faults -j 3` with the code of commit 85b5e6c and the configuration that sweeps/model_fault.toml holds, which took 1196 s of wall time.
