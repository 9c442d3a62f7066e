* The bench's 5 uA bias reference: a source from VDDA that can't lift IBIAS above VDDA.
* It stays on in power-down; its current is drawn from VDDA, so it counts in the supply figures.
.subckt reference VDDA IBIAS
bref VDDA IBIAS i={5u*(1-exp(-max(v(VDDA,IBIAS),0)/0.05))}
.ends reference
