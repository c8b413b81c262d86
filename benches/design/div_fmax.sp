* div_fmax : highest clock that div2_tspc divides
* ============================================================================
* div_fmax.sp : div2_tspc division check over input frequency
* ============================================================================

.csparam vddp = {vdd}

* supplies and clock, 30 ps edges through 200 ohm
vdd    vdd   0     {vdd}
vck    ck    0     pulse(0 {vdd} 0 30p 30p 178p 416.7p)
rck    ck    clk   200

* device under test and its next stage
xdut   clk   q     qb    vdd   0     div2_tspc
xnext  q     q2    qb2   vdd   0     div2_tspc

.options method=trap
.control
set num_threads=1
let fmax = 0
let fail = 0
let fdone = 0
foreach fin 2.0e9 2.4e9 2.6e9 2.8e9 3.0e9 3.2e9 3.4e9 3.6e9 3.8e9 4.0e9 4.4e9 4.8e9 5.2e9 5.6e9 6.0e9 6.4e9
  let per = 1/$fin
  let pw = per/2 - 30p
  alter @vck[pulse] = [ 0 $&vddp 0 30p 30p $&pw $&per ]
  let tstop = 40*per
  let tstep = per/50
  tran $&tstep $&tstop 0 $&tstep
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(q)=0.9 rise=8
  meas tran t2 when v(q)=0.9 rise=12
  let ratio = (t2 - t1)/(4*per)
  if abs(ratio - 2) < 0.01
    if fail = 0
      let fmax = $fin
    end
  else
    let fail = 1
  end
  destroy all
end
let fmax_ghz = fmax/1e9
print fmax_ghz
.endc
.end
