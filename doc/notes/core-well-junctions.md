# Pump core: well junctions

Each stage's NMOS pair sits in an isolated PWell on the stage input, and its PMOS in an NWell on the stage output. After a main fall the receiving node sits up to a minus the stage step below its PWell for the turn-off interval, until its NMOS and the junction itself pull it up. A giving node rises the same amount above its NWell until the kick turns its main PMOS on. The stage bench measures both on one stage of cp_core with the kit's isolbox on the PWell and an ammeter in every bulk and well tie, in three cases: a first stage at enable with no step, a stage in the rise with a 0.2 V step, and the last stage in regulation at 4.0 V.

## Figures

Peak forward bias and time above 0.5 V (both branches, one 100 ns period), from the stage bench:

| corner | case | NMOS drain to PWell | PMOS drain to NWell | time above 0.5 V |
|---|---|---|---|---|
| tt | enable / rise / regulation | 0.77 / 0.65 / 0.42 V | 0.49 / 0.46 / 0.34 V | 10.0 / 7.6 / 0 ns |
| slow | enable / rise / regulation | 0.87 / 0.73 / 0.43 V | 0.51 / 0.48 / 0.38 V | 11.8 / 9.0 / 0 ns |
| fast | enable / rise / regulation | 0.66 / 0.56 / 0.41 V | 0.46 / 0.42 / 0.32 V | 8.2 / 3.2 / 0 ns |
| tt, 1.32 V | regulation | 0.43 V | 0.36 V | 0 ns |
| slow, 1.32 V | regulation | 0.45 V | 0.40 V | 0 ns |

The auxiliary node never rises more than 0.07 V above its NWell. The PWell-to-ring and ring-to-substrate junctions are never forward biased while pumping.

Junction charge is taken as the net charge through each bulk and well tie over one period, since the junction capacitances return what they take. The charge delivered at the stage output is 3.9 to 4.2 pC per period at enable, 3.3 to 3.7 pC in the rise and 1.8 to 2.6 pC in regulation. junction_loss_pct, the net forward charge of every junction against it, is:

| corner | enable | rise | regulation |
|---|---|---|---|
| tt | 0.084% | 0.001% | 0.001% |
| slow | 0.31% | 0.001% | 0.001% |
| fast | 0.060% | 0.003% | 0.001% |
| slow process, 1.32 V, 85 C | 5.1% | 0.13% | 0.001% |
| fast process, 1.08 V, -20 C | 0.001% | 0.001% | 0.001% |

Almost all of it crosses the NMOS drain junction into the receiving node (212 fC per period at slow process, 1.32 V and 85 C at enable). In regulation the figures sit at the bench's floor, which is the drift of the 10 nF hold capacitors. The crossings were run from copies of the slow and fast decks with the temperature changed.

## Well ties

The forward current of the NMOS drain junction flows from the stage input into the receiving node, which is where the NMOS channel sends its charge, so it costs nothing by itself. It is also the base current of the vertical NPN formed by the drain, the isolated PWell and the NWell ring over nBuLay. With the ring on the stage output, that NPN draws its collector current from the stage output into the receiving node, which is charge pumped back by one stage, so the loss is the NPN gain times the figures above. The kit models neither this NPN nor the bipolar action of the isolbox (its own note says so), and a gain of 10 would turn the 5.1% at enable into half the charge of the first slots at slow process and 85 C.

The ring is therefore tied to the stage input, with the PWell, and the PMOS sit in a separate NWell on the stage output. The NPN then takes its collector current from the stage input, as the NMOS does, the PWell-to-ring junction is at zero bias and can no longer forward bias, and no body sees more than one stage step. The 100 fF capacitor that stood for the PWell-to-ring junction is removed, and a 20 fF capacitor for the ring-to-substrate junction (CR) is placed on the stage input, taken from the 60 fF stage-output load, which is now 40 fF. The forward path that lets the stage outputs follow VOUT down in discharge stays with the transfer devices' drain junctions, as it already was in every bench with the 100 fF capacitor.

The PMOS drain junction forward bias stays at 0.51 V or less and its net charge is below the bench's floor, so its vertical PNP to the substrate (the kit's pnpMPA has a gain of about 1.1) costs nothing measurable, and the NWell tie is unchanged.

With the ring on the stage input and Cs of 7u x 7u, the rise bench at tt gives 4.013 V at the end and a rise time of 5.52 us, against 4.013 V and 5.47 us with the ring on the stage output. The stress bench result is in the design note "Pump core: auxiliary node left below its stage output".
