* ==============================================================================
* flebit.spice  16 by 16 SRAM macro top level
* ==============================================================================

.subckt flebit CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13
+ D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
Xctrl CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ A_R0 A_R1 A_R2 A_R3 D_R0 D_R1 D_R2 D_R3 D_R4 D_R5 D_R6 D_R7 D_R8 D_R9 D_R10 D_R11
+ D_R12 D_R13 D_R14 D_R15 PRE_B WL_EN WEN_COL SAE VDD VSS flebit_ctrl

* ------------------------------------------------------------------------------
* Row decoder and array
* ------------------------------------------------------------------------------
Xdecoder A_R0 A_R1 A_R2 A_R3 WL_EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11
+ WL12 WL13 WL14 WL15 VDD VSS flebit_decoder
Xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8
+ BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2
+ WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B VDD VSS flebit_array

* ------------------------------------------------------------------------------
* Write drivers
* ------------------------------------------------------------------------------
Xwrite0  BL0  BLB0  D_R0  WEN_COL VDD VSS flebit_write_driver
Xwrite1  BL1  BLB1  D_R1  WEN_COL VDD VSS flebit_write_driver
Xwrite2  BL2  BLB2  D_R2  WEN_COL VDD VSS flebit_write_driver
Xwrite3  BL3  BLB3  D_R3  WEN_COL VDD VSS flebit_write_driver
Xwrite4  BL4  BLB4  D_R4  WEN_COL VDD VSS flebit_write_driver
Xwrite5  BL5  BLB5  D_R5  WEN_COL VDD VSS flebit_write_driver
Xwrite6  BL6  BLB6  D_R6  WEN_COL VDD VSS flebit_write_driver
Xwrite7  BL7  BLB7  D_R7  WEN_COL VDD VSS flebit_write_driver
Xwrite8  BL8  BLB8  D_R8  WEN_COL VDD VSS flebit_write_driver
Xwrite9  BL9  BLB9  D_R9  WEN_COL VDD VSS flebit_write_driver
Xwrite10 BL10 BLB10 D_R10 WEN_COL VDD VSS flebit_write_driver
Xwrite11 BL11 BLB11 D_R11 WEN_COL VDD VSS flebit_write_driver
Xwrite12 BL12 BLB12 D_R12 WEN_COL VDD VSS flebit_write_driver
Xwrite13 BL13 BLB13 D_R13 WEN_COL VDD VSS flebit_write_driver
Xwrite14 BL14 BLB14 D_R14 WEN_COL VDD VSS flebit_write_driver
Xwrite15 BL15 BLB15 D_R15 WEN_COL VDD VSS flebit_write_driver

* ------------------------------------------------------------------------------
* Sense amplifiers
* ------------------------------------------------------------------------------
Xsense0  BL0  BLB0  SAE RST_N Q0  VDD VSS flebit_sense_amp
Xsense1  BL1  BLB1  SAE RST_N Q1  VDD VSS flebit_sense_amp
Xsense2  BL2  BLB2  SAE RST_N Q2  VDD VSS flebit_sense_amp
Xsense3  BL3  BLB3  SAE RST_N Q3  VDD VSS flebit_sense_amp
Xsense4  BL4  BLB4  SAE RST_N Q4  VDD VSS flebit_sense_amp
Xsense5  BL5  BLB5  SAE RST_N Q5  VDD VSS flebit_sense_amp
Xsense6  BL6  BLB6  SAE RST_N Q6  VDD VSS flebit_sense_amp
Xsense7  BL7  BLB7  SAE RST_N Q7  VDD VSS flebit_sense_amp
Xsense8  BL8  BLB8  SAE RST_N Q8  VDD VSS flebit_sense_amp
Xsense9  BL9  BLB9  SAE RST_N Q9  VDD VSS flebit_sense_amp
Xsense10 BL10 BLB10 SAE RST_N Q10 VDD VSS flebit_sense_amp
Xsense11 BL11 BLB11 SAE RST_N Q11 VDD VSS flebit_sense_amp
Xsense12 BL12 BLB12 SAE RST_N Q12 VDD VSS flebit_sense_amp
Xsense13 BL13 BLB13 SAE RST_N Q13 VDD VSS flebit_sense_amp
Xsense14 BL14 BLB14 SAE RST_N Q14 VDD VSS flebit_sense_amp
Xsense15 BL15 BLB15 SAE RST_N Q15 VDD VSS flebit_sense_amp

.ends flebit
