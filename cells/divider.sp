* divider: saatick feedback divider, N = 8 + 4*p2 + 2*p1 + p0 (8..15), three tspc23 in a modulus chain.
* Ports: vdd vss in p2 p1 p0 rst div divb
*   in    the ring's output (fb); counts on its rising edges. Load: one NAND2 input of nfin=2.
*   rst   1: all three cells held (in must be low when rst falls). div=0, divb=1 while held.
*   div   rises every N input cycles; the first rise comes on the first rising in-edge after rst
*         falls (plus the chain's ripple delay); then every N. divb is its complement.
* Cell 0 (p0) takes the ring; cell 2 (p2) ends the chain with mod_in tied high.
.subckt divider vdd vss in p2 p1 p0 rst div divb
Xc0 vdd vss in o0 m1 m0 p0 rst tspc23
Xc1 vdd vss o0 o1 m2 m1 p1 rst tspc23
Xc2 vdd vss o1 o2 vdd m2 p2 rst tspc23
Xob vdd vss o2 div divb divbuf
.ends divider
