# Pump core layout: isolated PWell ring

The first isolated NMOS (8u/0.13u in 4 fingers, bulk on its source) was drawn alone with the kit's Magic generator for a deep NWell (sg13g2::deep_nwell_draw) around it. signoff's Magic extraction and netgen accepted it with the bulk on its own net, and LVS matched. The kit's KLayout deck did not: its ring is 0.79 um of NWell centred 0.425 um outside the nBuLay edge, so NWell and nBuLay overlap by 0.425 um, against 0.62 um for an unbroken ring around an isolated PWell (nmosi.d).

The ring is now drawn by layers after the kit's isolbox PCell: 1.05 um of NWell whose outer edge lies 0.4 um outside nBuLay (0.65 um of overlap), with its N+ tap in the middle of the ring.

In the whole core the P+ tie ring inside the isolated PWell then sat 1.1 um from the nBuLay edge, against an nBuLay enclosure of 1.24 um for isolated PWell active (nmosi.b, 20 places). The NWell ring and nBuLay were moved out by 0.2 um on every side, which gives 1.3 um. The NWell ring's outer edge is then 2.2 um from the PMOS well of the same stage, and nBuLay 2.6 um from it (NBL.d asks for 2.2 um).
