* Deliberate test case: a cell with ideal elements, which the product-cell check must report
* Vprobe, Iload, Bamp, Eamp, Sswitch and R1 are elements that no product cell may hold; the kit
* device and the instance of this file's own subcircuit are allowed.
.subckt probe_cell a b c vss
XMN a b c vss sg13_hv_nmos w=1u l=1u ng=1
Xinner a vss inner_cell
+ m=1
* the ideal elements
Vprobe a b dc 0
Iload b vss 1u
Bamp c vss V = 2*v(a)
Eamp c vss a vss 10
Sswitch a b c vss sw
R1 a vss 1k
.ends probe_cell
.subckt inner_cell p n
XC p n cap_cmim w=1u l=1u
.ends inner_cell
