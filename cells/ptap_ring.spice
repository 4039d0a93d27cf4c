* lone p-tap guard ring around an empty 2 x 2 um box
.subckt ptap_ring B
.ends
