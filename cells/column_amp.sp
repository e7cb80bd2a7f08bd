* ----------------------------------------------------------------------------
* column_amp.sp - switched-capacitor column amplifier, gain of four
* ----------------------------------------------------------------------------

* The switches and capacitors are their own block, column_amp_network, so that
* the loop-gain testbench can open the loop at the OTA output with the real
* network on it. Both leaves come from the library.

.subckt column_amp COL VREF VCM AZ INCOL INREF OUT IBIAS VDDA VSS
XNET    COL  VREF AZ   INCOL INREF OUT INN VDDA VSS column_amp_network
XOTA    VCM  INN  OUT  IBIAS VDDA VSS ota
.ends column_amp
