* Two cells, for the port lookup
.subckt first a b vss
.ends first
.subckt second x y
.ends second
