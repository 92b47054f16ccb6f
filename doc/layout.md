# Pump core layout

The pump core cp_core is drawn in Magic by one Tcl script, layout/cp_core.tcl, which loops over the five stages and the two branches. The transistors and capacitors come from the kit's Magic generators (sg13_lv_nmos, sg13_lv_pmos and cap_cmim), and the script draws the wells, the taps, the straps and the wiring by layers. `make layout` writes build/layout/cp_core.mag and cp_core.gds. The image below is written from that GDS by `make plot` (layout/plot.py).

![cp_core layout](img/cp_core_layout.png)

## Floorplan

The ten pumping capacitors (41.2 x 41.2 um, 2.55 pF) stand in one row, CA1 CB1 CA2 CB2 ... CB5 from left to right, and each stage takes 88.8 um of it. The stage's transistors and its two Cs capacitors (7 x 7 um) lie in a strip below its pair of pumping capacitors. The top plate of each capacitor is the pumped node (TopMetal1), which comes down through a via stack at the lower edge of the capacitor into the strip. Its Metal5 bottom plate runs up as a tab to the main phase lines. DA and DB are 4 um Metal4 lines along the top of the cell, DC and DD are 2 um Metal4 lines along the bottom, and the Cs tabs run down to them. The stage outputs are chained on one Metal3 line through the strip, from VDD at the left edge to VOUT at the right edge.

| port | layer | place |
|---|---|---|
| DA | Metal4 | inner line at the top |
| DB | Metal4 | outer line at the top |
| DC | Metal4 | inner line at the bottom |
| DD | Metal4 | outer line at the bottom |
| VDD | Metal3 | left end of the stage line |
| VOUT | Metal3 | right end of the stage line |
| VSS | Metal1 | left end of the strap that joins the guard rings |

Every port is labelled at the left or right end of its line in the top cell. The cell is 445.8 x 87.4 um (38,963 um2), of which the MIM takes 17,464 um2.

Within a stage strip the PMOS row lies next to the capacitors: the main PMOS (12u in 6 fingers), the restore PMOS and the cross restore PMOS (0.5u each) of both branches in one NWell. The NMOS pair (8u in 4 fingers each) lies below it in one isolated PWell. Every transistor has its gates joined on the side away from its terminals, so the NMOS are turned over with their gates facing down. Horizontal nets run in Metal3 and the vertical ones in Metal4. Metal1 and Metal2 stay inside the devices' straps, and TopMetal2 is not used.

## Matching

Branch B is the mirror image of branch A about the stage's vertical axis: capacitors, transistors, straps, Cs and the Metal4 spines of the pumped and auxiliary nodes. The cross-coupled connections break the symmetry only in their level, since each branch's pumped node reaches the other branch's NMOS gate, and each auxiliary node the other branch's cross restore gate, on a Metal3 line of its own (A at 0.8 um above B, CB at 0.8 um below CA). The extracted capacitance of the nodes differs by at most 1 fF between the branches:

| node (stage 1) | A side, total | B side, total | A side, to VSS | B side, to VSS |
|---|---|---|---|---|
| pumped node (a1, b1) | 20.3 fF | 20.9 fF | 5.8 fF | 4.8 fF |
| auxiliary node (ca1, cb1) | 9.1 fF | 8.6 fF | 2.6 fF | 2.0 fF |

"Total" counts the coupling to every other net, of which 3.9 fF on a1 goes to its own phase line and adds to the pumping capacitor. The phase lines carry 172 fF (DA), 170 fF (DB) and 71 fF (DC, DD) of wiring and bottom-plate capacitance, of which 110 fF and 36 fF go to VSS. The stage output s1 carries 28.6 fF. These figures come from `signoff extract signoff/cp_core.toml cp_core` of commit a3c27d3.

## Wells and guard rings

| well | contents | net | tie |
|---|---|---|---|
| NWell, 22.8 x 6.5 um | the six PMOS of a stage | stage output S_k | N+ ring inside the well |
| isolated PWell, 10.8 x 6.25 um inside its ring | the two NMOS of a stage | stage input S_(k-1) | P+ ring inside the PWell |
| NWell ring over nBuLay, 1.05 um wide | isolates the PWell | stage input S_(k-1) | N+ in the ring, joined to the PWell tie |
| substrate | | VSS | P+ guard ring around each stage's devices, with a bar between the two wells |

The NMOS bulk and its isolation ring both sit on the stage input, as in the schematic. The ring's NWell overlaps nBuLay by 0.65 um and nBuLay encloses the PWell tie by 1.3 um (design note: Pump core layout: isolated PWell ring). The guard rings of the five stages are joined in Metal1 along the bottom and run to the VSS port. Every N+ area outside an NWell lies within 20 um of a tie of its own PWell or of the substrate.

Magic's extraction for this kit gives no capacitance or diode for a well junction. The extracted core therefore has neither the PMOS wells' nor the isolation rings' junctions to the substrate, which the schematic first carried as estimated loads. The schematic now carries no wire or junction loads at all, because LVS compares it with the layout.

## Verification

| check | result |
|---|---|
| DRC, kit KLayout deck (antenna and density rules not run) | no violation |
| LVS against schematic/cp_core.sch | 60 devices and 7 ports match |
| extraction (capacitance only) | 665.9 fF of wiring |
| own rule check (layout/rule_check.py): LU.b, M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM2.bR | 0 of each |
| planted fault: bottom plates of stages 2 and 4 on the other phase line | caught by LVS |

The core's own row holds the extracted core alone at 1.08 V (benches/core_unloaded.sp). The phases come from 3 ns ramps at the architecture's slot timing through the drivers' output resistance (70 Ohm main, 2 kOhm auxiliary), the output carries 20 pF and one rhigh of the divider's length, and the run starts from preset nodes with the output at 4.0 V and lasts 6 us. The figure is the mean output over the last 0.5 us.

| corner | unloaded output at 1.08 V | limit |
|---|---|---|
| tt | 5.672 V | at least 4.5 V |
| slow | 5.733 V | at least 4.5 V |
| fast | 5.578 V | at least 4.5 V |

These figures and those of the verification table are from `signoff run signoff/cp_core.toml -j 2` of commit a3c27d3, which ended in SIGNOFF PASS. The output was still rising by 45 mV in the last 0.5 us at tt, so each figure lies below the settled output.

The whole pump with the extracted core was run once, in the unloaded bench at tt and 1.08 V (`signoff sim signoff/lunboost.toml unloaded --corner tt`, with the layout of commit a3c27d3), and gave 5.609 V (5.62 V with the schematic core in the sign-off run of d138a82), in 729 s of CPU. The other whole-circuit benches, among them stress and the slow and fast corners of the unloaded bench, have not been run with the drawn core.
