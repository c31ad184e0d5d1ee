* Current array: typed by dac_array.py, do not edit

.subckt dac_array OUT DUMP D0 D1 D2 D3 D4 D5 D6 D7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 GLINE GREF VCAS VSS
* bit 7, 128 cells
xb7_0 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_1 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_2 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_3 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_4 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_5 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_6 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_7 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_8 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_9 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_10 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_11 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_12 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_13 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_14 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_15 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_16 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_17 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_18 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_19 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_20 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_21 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_22 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_23 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_24 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_25 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_26 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_27 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_28 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_29 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_30 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_31 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_32 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_33 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_34 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_35 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_36 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_37 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_38 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_39 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_40 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_41 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_42 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_43 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_44 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_45 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_46 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_47 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_48 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_49 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_50 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_51 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_52 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_53 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_54 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_55 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_56 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_57 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_58 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_59 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_60 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_61 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_62 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_63 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_64 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_65 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_66 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_67 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_68 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_69 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_70 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_71 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_72 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_73 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_74 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_75 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_76 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_77 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_78 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_79 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_80 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_81 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_82 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_83 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_84 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_85 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_86 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_87 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_88 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_89 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_90 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_91 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_92 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_93 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_94 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_95 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_96 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_97 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_98 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_99 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_100 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_101 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_102 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_103 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_104 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_105 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_106 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_107 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_108 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_109 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_110 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_111 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_112 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_113 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_114 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_115 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_116 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_117 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_118 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_119 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_120 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_121 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_122 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_123 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_124 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_125 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_126 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
xb7_127 OUT DUMP D7 DB7 GLINE VCAS VSS dac_unit
* bit 6, 64 cells
xb6_0 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_1 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_2 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_3 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_4 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_5 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_6 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_7 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_8 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_9 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_10 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_11 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_12 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_13 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_14 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_15 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_16 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_17 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_18 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_19 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_20 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_21 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_22 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_23 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_24 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_25 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_26 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_27 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_28 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_29 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_30 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_31 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_32 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_33 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_34 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_35 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_36 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_37 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_38 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_39 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_40 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_41 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_42 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_43 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_44 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_45 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_46 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_47 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_48 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_49 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_50 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_51 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_52 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_53 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_54 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_55 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_56 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_57 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_58 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_59 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_60 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_61 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_62 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
xb6_63 OUT DUMP D6 DB6 GLINE VCAS VSS dac_unit
* bit 5, 32 cells
xb5_0 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_1 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_2 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_3 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_4 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_5 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_6 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_7 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_8 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_9 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_10 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_11 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_12 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_13 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_14 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_15 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_16 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_17 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_18 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_19 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_20 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_21 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_22 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_23 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_24 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_25 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_26 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_27 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_28 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_29 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_30 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
xb5_31 OUT DUMP D5 DB5 GLINE VCAS VSS dac_unit
* bit 4, 16 cells
xb4_0 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
xb4_1 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
xb4_2 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
xb4_3 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
xb4_4 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
xb4_5 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
xb4_6 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
xb4_7 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
xb4_8 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
xb4_9 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
xb4_10 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
xb4_11 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
xb4_12 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
xb4_13 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
xb4_14 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
xb4_15 OUT DUMP D4 DB4 GLINE VCAS VSS dac_unit
* bit 3, 8 cells
xb3_0 OUT DUMP D3 DB3 GLINE VCAS VSS dac_unit
xb3_1 OUT DUMP D3 DB3 GLINE VCAS VSS dac_unit
xb3_2 OUT DUMP D3 DB3 GLINE VCAS VSS dac_unit
xb3_3 OUT DUMP D3 DB3 GLINE VCAS VSS dac_unit
xb3_4 OUT DUMP D3 DB3 GLINE VCAS VSS dac_unit
xb3_5 OUT DUMP D3 DB3 GLINE VCAS VSS dac_unit
xb3_6 OUT DUMP D3 DB3 GLINE VCAS VSS dac_unit
xb3_7 OUT DUMP D3 DB3 GLINE VCAS VSS dac_unit
* bit 2, 4 cells
xb2_0 OUT DUMP D2 DB2 GLINE VCAS VSS dac_unit
xb2_1 OUT DUMP D2 DB2 GLINE VCAS VSS dac_unit
xb2_2 OUT DUMP D2 DB2 GLINE VCAS VSS dac_unit
xb2_3 OUT DUMP D2 DB2 GLINE VCAS VSS dac_unit
* bit 1, 2 cells
xb1_0 OUT DUMP D1 DB1 GLINE VCAS VSS dac_unit
xb1_1 OUT DUMP D1 DB1 GLINE VCAS VSS dac_unit
* bit 0, 1 cells
xb0_0 OUT DUMP D0 DB0 GLINE VCAS VSS dac_unit
* reference, 32 cells
xref_0 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_1 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_2 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_3 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_4 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_5 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_6 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_7 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_8 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_9 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_10 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_11 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_12 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_13 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_14 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_15 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_16 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_17 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_18 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_19 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_20 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_21 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_22 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_23 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_24 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_25 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_26 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_27 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_28 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_29 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_30 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
xref_31 GREF DUMP DUMP VSS GREF VCAS VSS dac_unit
.ends dac_array
