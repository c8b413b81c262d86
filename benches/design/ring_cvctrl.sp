* ============================================================================
* ring_cvctrl.sp : varactor capacitance on vctrl, ring stopped
* ============================================================================

.include levels/osc_ring.spice

xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vctrl b0 b1 b2 b3 ib0 ib1 ib2 ib3 0 vdd 0 osc_ring

vdd  vdd  0 {vdd}
iib0 vdd ib0 100u
iib1 vdd ib1 100u
iib2 vdd ib2 100u
iib3 vdd ib3 100u
vctl vctrl 0 dc 0.85 ac 1
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}

.control
set num_threads=1
let j = 0
while j < 3
  let vc = 0.45 + 0.4*j
  alter vctl dc = vc
  ac lin 1 1e6 1e6
  let cpf = -imag(i(vctl))/(2*pi*1e6)*1e12
  let cvar = cpf - 0.02
  let vmv = 45 + 40*j
  echo "cvctrl_pf_v{$&vmv} = $&cvar"
  let j = j + 1
end
.endc
.end
