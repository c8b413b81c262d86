* pump_vmid : hold level, its standing power and its drive
* ============================================================================
* pump_vmid.sp : vmid against 0.47 vdd, supply power, current at +-0.2 V
* ============================================================================

vdd    vdd    0      {vdd}
ven    en_s   0      {vdd}
ren    en_s   en     1k
xdut   vdd 0 en vmid vmid_buf

* the filter's capacitors, reached through the hold switches, as a source
vload  load   0      0.85
rload  vmid   load   1g

.control
set num_threads=1

* unloaded
op
let vmid_v = v(vmid)
let vmid_ratio = v(vmid)/v(vdd)
let vmid_mw = -1e3*i(vdd)*v(vdd)
set vmid_keep = "$&vmid_v"
print vmid_v vmid_ratio vmid_mw

* output held 0.2 V below and above its own level
alter rload r=1
alter vload dc = $vmid_keep - 0.2
op
let source_ua = 1e6*i(vload)
print source_ua
alter vload dc = $vmid_keep + 0.2
op
let sink_ua = -1e6*i(vload)
print sink_ua

* enable low
alter ven dc=0
op
let off_ua = -1e6*i(vdd)
print off_ua
.endc
.end
