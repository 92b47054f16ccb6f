# Model: rise too fast with one output node

The first model treated the pump as its steady-state source, Voc - Rout I with a current limit, charging the output capacitance alone. The held-output bench at tt and 1.2 V delivers 32.8 uA at 2 V, while the transistor rise passes 2.08 V with only 22.5 uA into VOUT (20.6 pF times the slope of VOUT, plus the load). A one-node rise therefore came out about a fifth short of the transistor rise.

During the rise every stage output climbs with VOUT, and each stage holds two pumping capacitors whose bottom plates sit on low-impedance drivers, so part of every slot's charge lifts the stages instead of the output. The model now keeps one state per stage output, each with the capacitance 2C = N/(f Rout) that the fitted output resistance implies, and one stage current min(q/Rs, Ilim) per stage. The stage voltages at enable come from the operating point of the idle pump on its loaded output (0.95, 0.71, 0.47 and 0.23 V at tt, with VOUT at 0 V), because the rise time moves by a quarter between a start at 0 V and a start at VDD. With these the model gave 4.75 us against the transistor rise of 4.77 us at tt in a trial with hand-entered currents.
