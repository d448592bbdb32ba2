dromu comparator: offset, trim and decisions with the bias block
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/comparator.spice
.temp 25
.param vdd=1.8 vref=0.6

* reltol is tightened because the default moves the decision threshold by up to 1 mV.
.option num_threads=1 reltol=3e-5

* SUPPLIES AND REFERENCE
* The ground buffer's diode has its own supply, so that idd holds only bias and comparator.
vddbias vddbias 0 {vdd}
vddcomp vddcomp 0 {vdd}
vddbuf vddbuf 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 100

* BIAS
xbias vref ntail itrim iamp vddbias 0 bias
xbufdiode iamp iamp vddbuf vddbuf sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUTS
* inp is the top plate of the 8 pF array, tracking through 1 kOhm. The step source is zero
* during the offset search and swings inp over AGND +-0.7 V in the clocked run.
vagnd agnd 0 {vdd/2}
ragnd agnd inn 1k noisy=0
vin drive step dc 0 ac 1
vstep step agnd pwl(0 0 4.3u 0 4.35u -0.7 12.1u -0.7 12.15u 1e-4 19.9u 1e-4 19.95u 0.7 27.7u 0.7 27.75u -1e-4 35.5u -1e-4 35.55u 1e-4)
rin drive inp 1k noisy=0
carray inp 0 8p
vprobe inp inp_pin 0

* CLOCK
* 128 kHz from the clock buffer, first rising edge at 0.2 us
vck ckdrive 0 pulse(0 {vdd} 0.2u 1n 1n 3.90525u 7.8125u)
rck ckdrive ck 300

* TRIM CODE
* Static levels stand in for the controller's bridges. vcode holds the code as a number.
vcode code 0 256
vhalf half_lsb 0 0
btrim8 trim8 0 v={vdd}*floor(v(code)/256 + 0.001)
btrim7 trim7 0 v={vdd}*(floor(v(code)/128 + 0.001) - 2*floor(v(code)/256 + 0.001))
btrim6 trim6 0 v={vdd}*(floor(v(code)/64 + 0.001) - 2*floor(v(code)/128 + 0.001))
btrim5 trim5 0 v={vdd}*(floor(v(code)/32 + 0.001) - 2*floor(v(code)/64 + 0.001))
btrim4 trim4 0 v={vdd}*(floor(v(code)/16 + 0.001) - 2*floor(v(code)/32 + 0.001))
btrim3 trim3 0 v={vdd}*(floor(v(code)/8 + 0.001) - 2*floor(v(code)/16 + 0.001))
btrim2 trim2 0 v={vdd}*(floor(v(code)/4 + 0.001) - 2*floor(v(code)/8 + 0.001))
btrim1 trim1 0 v={vdd}*(floor(v(code)/2 + 0.001) - 2*floor(v(code)/4 + 0.001))
btrim0 trim0 0 v={vdd}*(floor(v(code) + 0.001) - 2*floor(v(code)/2 + 0.001))

* COMPARATOR WITH ITS BRIDGE LOADS
xdut inp_pin inn ck out decided trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half_lsb ntail itrim vddcomp 0 comparator
cout out 0 5f
cdecided decided 0 5f

.control
set num_threads=1
let vs = @vddcomp[dc]
let half = vs/2

* Every figure starts at -999, so one whose measure failed shows it.
let offset_mv = -999
let trim_lsb_mv = -999
let half_lsb_mv = -999
let idd_ua = -999
let tdecide_ns = -999
let noise_uv = -999
let monotonic = -999
let step_min_lsb = -999
let step_max_lsb = -999
let offset_t0_mv = -999
let offset_t511_mv = -999
let idd_bias_ua = -999
let idd_comparator_ua = -999
let iamp_ua = -999
let recovered = -999
let kickback_uv = -999
let kickback_5ns_uv = -999
let cin_ff = -999
let cin_up_ff = -999
let cin_down_ff = -999
let preamp_gain = -999
let wide_searches = 0
let undecided = 0
let o = 0
let dec = 0
let last = 0
let d0 = 0
let d1 = 0
let found = 0
let mean_step = 0
let thr = 0
let balance = 0
let centre = 0
let shift = 0
let width = 0
let level = 0
let searching = 0
let lo = 0
let hi = 0
let mid = 0

* OFFSET SEARCH
* Each probe is one decision from a settled input: ck rises at 0.2 us and out is read at 0.7 us.
* The search halves a window about the preamp's balance point, moved by what the latch added
* at the first code, down to 1 uV. The window is +-64 uV at the first code and +-32 uV after
* it. A result at the window's edge is searched again over +-2 mV and then over +-16 mV.
let codes = vector(6)*0
let halves = vector(6)*0
let offsets = vector(6)*0
let widths = vector(3)*0
let widths[0] = 64e-6
let widths[1] = 2e-3
let widths[2] = 16e-3
let codes[0] = 256
let codes[1] = 256
let halves[1] = 1
let codes[2] = 192
let codes[3] = 320
let codes[4] = 0
let codes[5] = 511
let shift = 0
let i = 0
repeat 6
  let code = codes[i]
  alter vcode dc = $&code
  let bit = halves[i]*vs
  alter vhalf dc = $&bit

  alter vin dc = 0
  op
  let d0 = v(xdut.pre_p) - v(xdut.pre_n)
  destroy all
  alter vin dc = 1e-3
  op
  let d1 = v(xdut.pre_p) - v(xdut.pre_n)
  destroy all
  let balance = -d0/(d1 - d0)*1e-3
  let centre = balance + shift

  let level = 0
  let searching = 1
  while searching > 0
    let width = widths[level]
    let lo = centre - width
    let hi = centre + width
    while hi - lo > 1.5e-6
      let mid = (lo + hi)/2
      alter vin dc = $&mid
      tran 10n 0.7u
      let last = length(time) - 1
      let o = v(out)[last]
      let dec = v(decided)[last]
      destroy all
      if dec < half
        let undecided = undecided + 1
      end
      if o > half
        let hi = mid
      else
        let lo = mid
      end
    end
    let found = (lo + hi)/2
    let searching = 0
    if abs(found - centre) > 0.95*width and level < 2
      let level = level + 1
      let wide_searches = wide_searches + 1
      let searching = 1
    end
  end
  if i = 0
    let shift = found - balance
    let widths[0] = 32e-6
  end
  let offsets[$&i] = found*1e3
  let i = i + 1
end

let offset_mv = offsets[0]
let half_lsb_mv = offsets[0] - offsets[1]
let trim_lsb_mv = (offsets[2] - offsets[3])/128
let offset_t0_mv = offsets[4]
let offset_t511_mv = offsets[5]

* TRIM OVER ALL 512 CODES
* The preamp output at zero input must rise with every code. Steps are in units of the mean step.
alter vhalf dc = 0
alter vin dc = 0
dc vcode 0 511 1
let dout = v(xdut.pre_p) - v(xdut.pre_n)
let mean_step = (dout[511] - dout[0])/511
let steps = (dout[1,511] - dout[0,510])/mean_step
let step_min_lsb = vecmin(steps)
let step_max_lsb = vecmax(steps)
destroy all
let monotonic = 0
if step_min_lsb > 0 and offsets[4] > offsets[2] and offsets[2] > offsets[0] and offsets[0] > offsets[3] and offsets[3] > offsets[5]
  let monotonic = 1
end

* CLOCKED RUN AT CODE 256
* Decisions at 8.0, 15.8, 23.6, 31.5 and 39.3 us: AGND -0.7 V, offset +0.1 mV, AGND +0.7 V,
* offset -0.1 mV, offset +0.1 mV. Each small input follows a full swing in the low phase.
alter vcode dc = 256
let thr = offset_mv*1e-3
alter vin dc = $&thr
tran 40n 39.8u
meas tran out2 find v(out) at=8.5u
meas tran out3 find v(out) at=16.3u
meas tran out4 find v(out) at=24.1u
meas tran out5 find v(out) at=31.9u
meas tran out6 find v(out) at=39.75u
meas tran tdecide3 trig v(ck) val=$&half rise=3 targ v(decided) val=$&half rise=3
meas tran tdecide5 trig v(ck) val=$&half rise=5 targ v(decided) val=$&half rise=5
meas tran ibias avg i(vddbias) from=27.7u to=35.5125u
meas tran icomp avg i(vddcomp) from=27.7u to=35.5125u
meas tran ibuf avg i(vddbuf) from=27.7u to=35.5125u
meas tran vsettled find v(inp) at=39.2u
meas tran vpeak max v(inp) from=39.25u to=39.5u
meas tran vdip min v(inp) from=39.25u to=39.5u
meas tran vlater find v(inp) at=39.2675u
meas tran qdown integ i(vprobe) from=4.25u to=8u
meas tran vdown find v(inp) at=8u
meas tran vmiddown find v(inp) at=4.25u
meas tran qup integ i(vprobe) from=19.85u to=23.6u
meas tran vup find v(inp) at=23.6u
meas tran vmidup find v(inp) at=19.85u
let recovered = 0
if out2 < half and out3 > half and out4 > half and out5 < half and out6 > half
  let recovered = 1
end
let tdecide_ns = tdecide3*1e9
if tdecide5 > tdecide3
  let tdecide_ns = tdecide5*1e9
end
let idd_bias_ua = -ibias*1e6
let idd_comparator_ua = -icomp*1e6
let idd_ua = idd_bias_ua + idd_comparator_ua
let iamp_ua = -ibuf*1e6
let kickback_uv = (vpeak - vsettled)*1e6
if vsettled - vdip > vpeak - vsettled
  let kickback_uv = (vsettled - vdip)*1e6
end
let kickback_5ns_uv = abs(vlater - vsettled)*1e6
let cin_down_ff = qdown/(vdown - vmiddown)*1e15
let cin_up_ff = qup/(vup - vmidup)*1e15
destroy all

* INPUT CAPACITANCE AND PREAMP NOISE
* ck is low. The noise is the preamp's output noise from 100 Hz to 10 GHz over its gain, an
* estimate only, since ngspice has no noise analysis of a clocked circuit.
ac lin 1 1meg 1meg
let cin_ff = imag(i(vprobe)/v(inp))/(2*pi*1e6)*1e15
destroy all
ac lin 1 1k 1k
let preamp_gain = abs(v(xdut.pre_p) - v(xdut.pre_n))/abs(v(inp) - v(inn))
destroy all
noise v(xdut.pre_p, xdut.pre_n) vin dec 10 100 10g
setplot noise2
let noise_uv = onoise_total/preamp_gain*1e6

* FIGURES
print offset_mv trim_lsb_mv half_lsb_mv idd_ua tdecide_ns noise_uv
print monotonic step_min_lsb step_max_lsb offset_t0_mv offset_t511_mv
print idd_bias_ua idd_comparator_ua iamp_ua recovered kickback_uv kickback_5ns_uv
print cin_ff cin_up_ff cin_down_ff preamp_gain wide_searches undecided
.endc
.end
