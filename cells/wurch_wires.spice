* wurch_wires: estimated wiring of the schematic core
.subckt wurch_wires avdd avss in hold inb inbt phi phib out

* couplings across the off gates
* Each gate NMOS is planned as 10 fingers of 6 um and each PMOS as one finger of 4 um. Source
* and drain straps are local interconnect 0.9 um apart across each finger, with a gate-tied
* metal1 strip over the poly that shields the metal1 straps. The kit's Magic rules give li
* sidewall coupling of 25.5 aF/um / (0.9 um + 0.14 um) = 24.5 aF/um, so 60 um of facing edge
* is 1.47 fF and 4 um is 0.1 fF. The in and hold routes leave the array on opposite sides.
* The kit's device models give an off device almost no drain-source capacitance, so these
* entries are the whole schematic feedthrough. They stay for every run of the schematic
* core and go only when the extracted core is instantiated in their place.
cin_n in hold 1.47f
cin_p in hold 0.1f
cinb_n inb hold 1.47f
cinb_p inb hold 0.1f
cinbt_n inbt avss 1.47f
cinbt_p inbt avss 0.1f

* routed nets to ground
* metal2 1 um wide at 17.5 aF/um2 and 37.8 aF/um a side, about 0.1 fF/um, over the planned floorplan
cw_in in avss 5f
cw_hold hold avss 3f
cw_inb inb avss 10f
cw_inbt inbt avss 10f
cw_phi phi avss 3f
cw_phib phib avss 3f
cw_out out avss 5f

* isolated p-wells of the inb and inbt followers against the deep n-well on avdd
* About 12 x 24 um of p-well at the kit's 0.38 fF/um2 and 0.37 fF/um of edge is 137 fF at zero
* bias, and about 80 fF at the 1.6 V of reverse bias that it sees at typical.
cwell_inb inb avdd 80f
cwell_inbt inbt avdd 80f
.ends
