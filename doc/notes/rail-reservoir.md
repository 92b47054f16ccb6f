# cp_rail: NMOS reservoir gate leakage

An NMOS reservoir of 10000 um2 (about 125 pF) drew 1.4 uA of gate current at tt and 8.0 uA at fast (85 C) at 1.0 V, most of the 10 uA quiescent budget. A PMOS of the same area (gate on VSS, source, drain and NWell on VRAIL) gives about 122 pF and draws 0.37 uA at tt and 1.36 uA at fast, so the reservoir is now a PMOS. The rail bench then gave a quiescent current of 7.4 uA at tt and 8.8 uA at fast. The reservoir has since grown to 16000 um2 for the drive while every slot fires (design note: cp_rail: drive while every slot fires).
