* ==============================================================================
* flebit_decoder.spice  4-to-16 row decoder with wordline drivers
* ==============================================================================

.subckt flebit_decoder A0 A1 A2 A3 WL_EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7
+ WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* ------------------------------------------------------------------------------
* Predecoders
* ------------------------------------------------------------------------------
* WL_EN gates the low address pair only, so one enable net reaches all rows.
Xlow  A0 A1 WL_EN P00 P01 P02 P03 VDD VSS flebit_predecoder
Xhigh A2 A3 VDD   P10 P11 P12 P13 VDD VSS flebit_predecoder

* ------------------------------------------------------------------------------
* Row drivers
* ------------------------------------------------------------------------------
Xrow0  P00 P10 WL0  VDD VSS flebit_row_driver
Xrow1  P01 P10 WL1  VDD VSS flebit_row_driver
Xrow2  P02 P10 WL2  VDD VSS flebit_row_driver
Xrow3  P03 P10 WL3  VDD VSS flebit_row_driver
Xrow4  P00 P11 WL4  VDD VSS flebit_row_driver
Xrow5  P01 P11 WL5  VDD VSS flebit_row_driver
Xrow6  P02 P11 WL6  VDD VSS flebit_row_driver
Xrow7  P03 P11 WL7  VDD VSS flebit_row_driver
Xrow8  P00 P12 WL8  VDD VSS flebit_row_driver
Xrow9  P01 P12 WL9  VDD VSS flebit_row_driver
Xrow10 P02 P12 WL10 VDD VSS flebit_row_driver
Xrow11 P03 P12 WL11 VDD VSS flebit_row_driver
Xrow12 P00 P13 WL12 VDD VSS flebit_row_driver
Xrow13 P01 P13 WL13 VDD VSS flebit_row_driver
Xrow14 P02 P13 WL14 VDD VSS flebit_row_driver
Xrow15 P03 P13 WL15 VDD VSS flebit_row_driver

.ends flebit_decoder
