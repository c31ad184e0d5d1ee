* mirror_trim
.subckt mirror_trim IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IT IB VDD VSS
.ends
