* ============================================================================
* osc_ring.spice : four-element tuned ring with boundary inversion
* ============================================================================

.subckt osc_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl b0 b1 b2 b3 ib0 ib1 ib2 ib3 en vdd vss

* ----------------------------------------------------------------------------
* Elements
* ----------------------------------------------------------------------------

* element 0 takes (ph7, ph3), the crossed connection
xe0 ph7 ph3 ph0 ph4 vctrl b0 b1 b2 b3 ib0 en vdd vss ring_element
xe1 ph0 ph4 ph1 ph5 vctrl b0 b1 b2 b3 ib1 en vdd vss ring_element
xe2 ph1 ph5 ph2 ph6 vctrl b0 b1 b2 b3 ib2 en vdd vss ring_element
xe3 ph2 ph6 ph3 ph7 vctrl b0 b1 b2 b3 ib3 en vdd vss ring_element

* ----------------------------------------------------------------------------
* Coils
* ----------------------------------------------------------------------------

xl0 ph0 ph4 vdd coil_pi
xl1 ph1 ph5 vdd coil_pi
xl2 ph2 ph6 vdd coil_pi
xl3 ph3 ph7 vdd coil_pi

* ----------------------------------------------------------------------------
* Wiring
* ----------------------------------------------------------------------------

* Every phase net runs to the next element and to two buffers across the
* block. Every connection is drawn with one crossing of its two wires, the
* boundary one included, so all eight nets and four crossings load alike.

* wire load
cw0 ph0 vss 15f
cw1 ph1 vss 15f
cw2 ph2 vss 15f
cw3 ph3 vss 15f
cw4 ph4 vss 15f
cw5 ph5 vss 15f
cw6 ph6 vss 15f
cw7 ph7 vss 15f

* wire load, crossings
cx0 ph0 ph4 1f
cx1 ph1 ph5 1f
cx2 ph2 ph6 1f
cx3 ph3 ph7 1f

* wire load, vctrl and band lines
cwv  vctrl vss 20f
cwb0 b0    vss 10f
cwb1 b1    vss 10f
cwb2 b2    vss 10f
cwb3 b3    vss 10f
cwen en    vss 10f

.ends osc_ring
