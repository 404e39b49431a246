* lvs_unknown_model: an element whose model is neither a subcircuit nor a kit transistor
.subckt top a y vdd vss
xr a y vdd vss nokit_nmos w=1u l=0.13u
.ends top
