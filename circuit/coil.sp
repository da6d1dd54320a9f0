* Lumped coil
.subckt coil p n l=1e-9 q=10

* Set the series loss from Q at the band centre, 2.44 GHz
lcoil p loss {l}
rcoil loss n {2*3.141592653589793*2.44e9*l/q}

.ends coil
