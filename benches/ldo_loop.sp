ldo_loop: regulator loop gain at the start load and at the settled load

.include benches/board.inc

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs

* REGULATOR, LOOP BROKEN AT FB
Xtrim trim0 trim1 trim2 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd 0 xo_trim
Xldo vddh vdd 0 vref vreg fb fbin sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 xo_ldo
Lbreak fb fbside 1e6
Binject fbin fbside V = v(level)*(sin(2*pi*25k*time) + sin(2*pi*50k*time) + sin(2*pi*100k*time) + sin(2*pi*200k*time) + sin(2*pi*400k*time))
Vlevel level 0 0
Cbreak stimulus fbin 1
Vstimulus stimulus 0 dc 0 ac 1

* LOADS
Xcore xtal vreg 0 xo_core
Xlimiter xtal outp outn vreg 0 xo_limiter
Xpins xtal xc crystal_pins
XCW1 vreg 0 cparasitic c=150f
XCW2 xtal 0 cparasitic c=60f

* Zero at the operating point, so the .ac sees the full start current. In the
* transient it holds the core at its equilibrium, as the motional branch would.
* The 1 us ramp drops the core current far faster than a real start-up does and
* lifts the rail for a few microseconds, which the window below waits out.
Bmotional 0 xc I = 450u*min(time/1u, 1)*sin(2*pi*40e6*time)

.control
set num_threads=1
save v(fb) v(fbin)

* START LOAD
op
ac dec 50 1 100Meg
let loop = -v(fb)/v(fbin)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac start_crossover_hz when gain_db=0 fall=1
meas ac start_phase_deg find phase_deg at=start_crossover_hz
meas ac dc_loop_gain_db find gain_db at=1
let start_margin_deg = 180 + start_phase_deg

* SETTLED LOAD
* The break is closed for the transient, and five tones from 25 kHz to 400 kHz
* are injected in series with fbin. The run is repeated without tones and
* subtracted, because the rail is still settling by about 1 mV in the window.
* Each tone is read over the last 40 us.
alter Lbreak 1e-12
alter Cbreak 1e-18
alter Vlevel 3m
tran 2n 48u 0 2n
linearize v(fb) v(fbin)
let fb_tones = v(fb)
let in_tones = v(fbin)
alter Vlevel 0
tran 2n 48u 0 2n
linearize v(fb) v(fbin)
let fb_ac = tran2.fb_tones - v(fb)
let in_ac = tran2.in_tones - v(fbin)
let window = time ge 8u
let tones = 25k*2^vector(5)
let margins = vector(5)
let gains = vector(5)
let k = 0
while k lt 5
  let omega = 2*pi*tones[k]
  let in_cos = mean(in_ac*cos(omega*time)*window)
  let in_sin = mean(in_ac*sin(omega*time)*window)
  let fb_cos = mean(fb_ac*cos(omega*time)*window)
  let fb_sin = mean(fb_ac*sin(omega*time)*window)
  let tone = -(fb_cos - j(fb_sin))/(in_cos - j(in_sin))
  let gains[k] = mag(tone)
  let margins[k] = 180 + 180/pi*ph(tone)
  if margins[k] gt 180
    let margins[k] = margins[k] - 360
  end
  let k = k + 1
end
print gains margins

* CROSSOVER
* Every pair of neighbouring tones that brackets unity gain is a crossing. The
* crossing is log-interpolated, and the one with the least margin is kept.
let k = 0
let found = 0
let settled_margin_deg = 1000
while k lt 4
  if (gains[k] - 1)*(gains[k+1] - 1) le 0
    let found = 1
    let ratio = log(gains[k])/(log(gains[k]) - log(gains[k+1]))
    let margin = margins[k] + ratio*(margins[k+1] - margins[k])
    if margin lt settled_margin_deg
      let settled_margin_deg = margin
      let settled_crossover_hz = tones[k]*(tones[k+1]/tones[k])^ratio
    end
  end
  let k = k + 1
end

let dc_loop_gain_db = ac1.dc_loop_gain_db
let start_margin_deg = ac1.start_margin_deg
let start_crossover_khz = ac1.start_crossover_hz/1k
print dc_loop_gain_db start_crossover_khz start_margin_deg
if found
  let settled_crossover_khz = settled_crossover_hz/1k
  let phase_margin_deg = min(start_margin_deg, settled_margin_deg)
  print settled_crossover_khz settled_margin_deg phase_margin_deg
else
  echo settled load: unity gain lies outside the 25 to 400 kHz tones, no margin
  * An unstable loop at the start load leaves no settled state to read, but the worse
  * of the two margins can then be no better than the start margin, so that is printed.
  if start_margin_deg lt 0
    let phase_margin_deg = start_margin_deg
    print phase_margin_deg
  end
end
.endc
.end
