* ============================================================================
* coil_pi.spice : differential tank coil, pi model
* ============================================================================

.subckt coil_pi p n ct

* The coil is placed outside the IP and stays a model. Its series resistance
* gives Q = coil_q (a corner parameter, 10 to 12) at 2.4 GHz.
.param lhalf = 3n
.param rser  = {2*3.14159265*2.4e9*lhalf/coil_q}

* half coils to the centre tap
l1  p   m1  {lhalf}
r1  m1  ct  {rser}
l2  n   m2  {lhalf}
r2  m2  ct  {rser}

* substrate shunt
cp  p   0   20f
cn  n   0   20f

.ends coil_pi
