Reclatch model fit: drain capacitance against code, and the load, at the carrier
* Run by reclatch.model_bench in its own folder, which holds the corner's
* header.spice, the cells' netlist cells.spice and params.spice.
* The core, its samplers and the balun-match sit at their power-down operating
* point, with each drain at the supply through 1 Mohm instead of its feed
* spiral, whose inductance belongs to the Class-E set and not to the shunt
* capacitance. The drains are driven by 1 A in antiphase, so that each reads
* its admittance in the differential mode.
.include header.spice
.include cells.spice
.include params.spice
.include models/spiral.spice
.include models/balun_match.spice

vdd vdd 0 {vdd}
ven en 0 0
vref_supply ref_supply 0 2.5
iref ref_supply iref 50u
vrf_p rf_p 0 0
vrf_n rf_n 0 0

xcore vdd 0 en rf_p rf_n vb_drv vg_sw drv_p drv_n gate_p gate_n drain_p drain_n
+ code0 code1 code2 code3 code0 code1 code2 code3 pa_core
xbias vdd 0 en iref vb_drv vg_sw pa_bias
xload_p vdd drv_p spiral
xload_n vdd drv_n spiral
xtune_p drv_p drv_mid spiral
xtune_n drv_mid drv_n spiral
xsample_p vdd 0 en drain_p gate_n gate_p hold_p ref_p zvs_sampler
xsample_n vdd 0 en drain_n gate_p gate_n hold_n ref_n zvs_sampler
xmatch drain_p drain_n out 0 balun_match
rload out 0 50
rfeed_p vdd drain_p 1meg
rfeed_n vdd drain_n 1meg
idrive_p 0 drain_p dc 0 ac 1
idrive_n 0 drain_n dc 0 ac 1 180

* bank code from unit levels, scaled to the supply
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
ecode0 code0 0 bit0 0 {vdd}
ecode1 code1 0 bit1 0 {vdd}
ecode2 code2 0 bit2 0 {vdd}
ecode3 code3 0 bit3 0 {vdd}

* balun-match alone for the load resistance
imatch_p 0 match_p dc 0 ac 1
imatch_n 0 match_n dc 0 ac 1 180
xmatch_alone match_p match_n match_out 0 balun_match
rmatch_load match_out 0 50
rmatch_dc_p match_p 0 1e12
rmatch_dc_n match_n 0 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
let code = 0
while code < 16
  let level0 = code - 2 * floor(code / 2)
  let level1 = floor(code / 2) - 2 * floor(code / 4)
  let level2 = floor(code / 4) - 2 * floor(code / 8)
  let level3 = floor(code / 8)
  alter vbit0 dc = $&level0
  alter vbit1 dc = $&level1
  alter vbit2 dc = $&level2
  alter vbit3 dc = $&level3
  ac lin 1 2.44e9 2.44e9
  let bank_code = code
  let drain_p_re = real(v(drain_p))
  let drain_p_im = imag(v(drain_p))
  let drain_n_re = real(v(drain_n))
  let drain_n_im = imag(v(drain_n))
  let match_p_re = real(v(match_p))
  let match_p_im = imag(v(match_p))
  let match_n_re = real(v(match_n))
  let match_n_im = imag(v(match_n))
  let hertz = real(frequency)
  wrdata bank.txt hertz bank_code drain_p_re drain_p_im drain_n_re drain_n_im match_p_re match_p_im match_n_re match_n_im
  set appendwrite
  unset wr_vecnames
  setplot const
  let code = code + 1
end
.endc
.end
