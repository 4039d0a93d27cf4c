* lone n-well guard ring around an empty 2 x 2 um box
.subckt nwell_ring B
.ends
