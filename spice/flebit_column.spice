* ==============================================================================
* flebit_column.spice  write driver and sense amplifier of one column
* ==============================================================================

* Each block keeps a supply pin of its own, so the read energy stays split by
* block; the macro joins both to VDD.
.subckt flebit_column BL BLB D WEN_COL SAE RST_N Q VDD_WRITE VDD_SENSE VSS
Xwrite BL BLB D WEN_COL VDD_WRITE VSS flebit_write_driver
Xsense BL BLB SAE RST_N Q VDD_SENSE VSS flebit_sense_amp
.ends flebit_column
