* wurch_wires: estimated wiring outside the drawn core
.subckt wurch_wires avdd avss in inb inbt out

* The nets inside wurch_core (hold, phi, phib and the couplings across the off gates) come
* from its extraction, so they have no entry here.

* routes from the copy chain and the pins to the core
* metal2 1 um wide at 17.5 aF/um2 and 37.8 aF/um a side, about 0.1 fF/um, over the planned floorplan
cw_in in avss 5f
cw_inb inb avss 10f
cw_inbt inbt avss 10f
cw_out out avss 5f

* isolated p-wells of the inb and inbt followers against the deep n-well on avdd
* About 12 x 24 um of p-well at the kit's 0.38 fF/um2 and 0.37 fF/um of edge is 137 fF at zero
* bias, and about 80 fF at the 1.6 V of reverse bias that it sees at typical.
cwell_inb inb avdd 80f
cwell_inbt inbt avdd 80f
.ends
