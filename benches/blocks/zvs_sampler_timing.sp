* ZVS sampler timing and decisions against a bench Class-E drain

* corner (ss_cold: models_ss, -40 C, 1.62 V, vth 0.931; ss_hot: models_ss,
* 85 C, 1.62 V, vth 0.754; ff_cold: models_ff, -40 C, 1.98 V, vth 0.820)
.include models_tt.spice
.temp 27
.param vsupply=1.8 vth=0.790
.csparam vth={vth}

.include ../../circuits/zvs_sampler.spice
.include ../../circuits/strongarm.spice
.param f0=2.44e9 amp=0.88 third=0.1 vg_offset=0 vgsw={vth+vg_offset}
.param period={1/f0} cal_period={16/f0}

VDD vdd 0 {vsupply}
VEN en_src 0 PWL(0 0 1n 0 1.1n {vsupply})
REN en_src en 50
VCLK clk_src 0 PULSE(0 {vsupply} {cal_period/4} 100p 100p {cal_period/2-100p} {cal_period})
RCLK clk_src clk 50

* switch gates
* Sine plus third harmonic around VG_SW, about 70 ps edges. With vg_offset
* at 0 VG_SW sits on the threshold and the gate is above it half the period.
* Switch P turns on where gate_p rises through vth, at phase theta_on, found
* by two Newton steps.
.param ratio={(vth-vgsw)/amp}
.param guess={asin(ratio)}
.param step1={guess-(sin(guess)+third*sin(3*guess)-ratio)/(cos(guess)+3*third*cos(3*guess))}
.param theta_on={step1-(sin(step1)+third*sin(3*step1)-ratio)/(cos(step1)+3*third*cos(3*step1))}
.csparam theta_on={theta_on}
BGATEP gatep_src 0 V = {vgsw} + {amp}*(sin(2*pi*f0*time) + {third}*sin(6*pi*f0*time))
BGATEN gaten_src 0 V = {vgsw} - {amp}*(sin(2*pi*f0*time) + {third}*sin(6*pi*f0*time))
RGATEP gatep_src gate_p 10
RGATEN gaten_src gate_n 10
CGATEP gate_p 0 1.4p
CGATEN gate_n 0 1.4p

* Class-E drain
* The ideal 50% waveform, zero with zero slope at turn-on and 3.56 VDD at its
* peak. It is shifted 0.3 rad late after 50 ns (21% of VDD at turn-on) and
* 0.3 rad early after 80 ns (zero before turn-on).
BPHI phi 0 V = 'time < 50n ? 0 : (time < 80n ? 0.3 : -0.3)'
BTH theta 0 V = '2*pi*f0*time - {theta_on} - v(phi)'
BX x1 0 V = 'v(theta) - 2*pi*floor(v(theta)/(2*pi))'
BDRAIN drain_src 0 V = 'u(v(x1) - pi) * {vsupply}*pi*(v(x1) - 1.5*pi - 0.5*pi*cos(v(x1)) - sin(v(x1)))'
RDRAIN drain_src drain 5

* sampler P lets go as gate_p turns its switch on, so its edge is gate_n
XSAMPLE vdd 0 en drain gate_n gate_p hold ref zvs_sampler
XCOMPARE vdd 0 en clk hold ref det strongarm
CDET det 0 5f

.control
set num_threads=1
let worst_lead = -1000
let best_lead = 1000

foreach seed 3 17 29 41
  setseed $seed
  mc_source
  save v(drain) v(xsample.track) v(xsample.tap) v(hold) v(ref) v(det) v(vdd)
  tran 1p 108n 0 1p
  meas tran vs find v(vdd) at=1n
  let per = 1/2.44e9
  let cal = 16/2.44e9
  let vt = vth
  let dtrack = v(xsample.track) - v(xsample.tap)
  let difference = v(hold) - v(ref)

* lead of the sampling switch at two turn-ons in each part
  foreach k 100 115 165 180 228 244
    let ton = ($k + theta_on/(2*pi))*per
    let tfrom = ton - per/4
    meas tran tx when dtrack=$&vt fall=1 td=$&tfrom
    let lead_ps = (ton - tx)*1e12
    if lead_ps gt worst_lead
      let worst_lead = lead_ps
    end
    if lead_ps lt best_lead
      let best_lead = lead_ps
    end
    echo "seed $seed turn-on $k lead $&lead_ps ps"
  end

* decisions at two calibration edges in each part, DET read before the next
  foreach n 6 7 10 11 14 15
    let tclk = cal/4 + $n*cal
    let tbefore = tclk - 0.3n
    let tread = tclk + cal - 0.1n
    let ton = (floor(tclk/per) + theta_on/(2*pi))*per
    meas tran dd avg difference from=$&tbefore to=$&tclk
    meas tran hh avg v(hold) from=$&tbefore to=$&tclk
    meas tran dr find v(drain) at=$&ton
    meas tran dt find v(det) at=$&tread
    let drain_pct = 100*dr/vs
    let held_error_pct = 100*(8*hh - dr)/vs
    let input_pct = 100*8*dd/vs
    let det_state = dt gt vs/2
    echo "seed $seed edge $n drain $&drain_pct % held error $&held_error_pct % input $&input_pct % DET $&det_state"
  end
  destroy all
end
echo "lead from $&best_lead to $&worst_lead ps"
.endc
.end
