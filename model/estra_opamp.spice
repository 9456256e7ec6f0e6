* ESTRA op-amp, Verilog-A view

* The bench defines the card estra_opamp_model from the block simulations at its corner.
.subckt estra_opamp_va inp inn outp outn vcm ibias vdd vss
nopamp inp inn outp outn vcm ibias vdd vss estra_opamp_model
.ends estra_opamp_va
