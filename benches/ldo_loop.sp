ldo_loop: regulator loop gain at the start load and at the settled load

.include benches/board.inc

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs

* REGULATOR AND LOADS, LOOP BROKEN AT FB
Xregulator vddh vdd vref trim0 trim1 trim2 vreg fb fbin xc loaded_regulator
Lbreak fb fbside 1e6
Binject fbin fbside V = v(level)*(sin(2*pi*50k*time) + sin(2*pi*75k*time) + sin(2*pi*100k*time)
+ + sin(2*pi*150k*time) + sin(2*pi*225k*time) + sin(2*pi*325k*time) + sin(2*pi*475k*time)
+ + sin(2*pi*700k*time) + sin(2*pi*1050k*time) + sin(2*pi*1575k*time) + sin(2*pi*2350k*time)
+ + sin(2*pi*3525k*time))
Vlevel level 0 0
Cbreak stimulus fbin 1
Vstimulus stimulus 0 dc 0 ac 1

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

* LOOP GAIN FOR THE DATASHEET
let loop_gain_db = db(-v(fb)/v(fbin))
let loop_phase_deg = 180/pi*cph(-v(fb)/v(fbin))
set wr_singlescale
set wr_vecnames
wrdata loop_gain.data loop_gain_db loop_phase_deg
let start_gains = mag(-v(fb)/v(fbin))
let start_margins = 180 + 180/pi*cph(-v(fb)/v(fbin))
let start_tones = real(frequency)
let count = length(start_tones)
let k = 0
let found = 0
let start_margin_deg = 1000
while k lt count - 1
  if (start_gains[k] - 1)*(start_gains[k+1] - 1) le 0
    let found = 1
    let ratio = log(start_gains[k])/(log(start_gains[k]) - log(start_gains[k+1]))
    let margin = start_margins[k] + ratio*(start_margins[k+1] - start_margins[k])
    if margin lt start_margin_deg
      let start_margin_deg = margin
      let start_crossover_hz = start_tones[k]*(start_tones[k+1]/start_tones[k])^ratio
    end
  end
  let k = k + 1
end
if found eq 0
  echo Error: start load, unity gain lies outside 1 Hz to 100 MHz
  quit
end
let dc_loop_gain_db = db(start_gains[0])

* SETTLED LOAD
* The break is closed for the transient, and twelve tones from 50 kHz to 3.525 MHz,
* all on the 25 kHz grid of the window, are injected in series with fbin. The run is
* repeated without tones and subtracted, because the rail is still settling by about
* 1 mV in the window. Each tone is read over the last 40 us.
alter Lbreak 1e-12
alter Cbreak 1e-18
alter Vlevel 1.5m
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
compose tones values 50k 75k 100k 150k 225k 325k 475k 700k 1050k 1575k 2350k 3525k
let count = length(tones)
let margins = vector(count)
let gains = vector(count)
let k = 0
while k lt count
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
print tones gains margins

* CROSSOVER
* Every pair of neighbouring tones that brackets unity gain is a crossing. The
* crossing is log-interpolated, and the one with the least margin is kept.
let k = 0
let found = 0
let settled_margin_deg = 1000
while k lt count - 1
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
  echo settled load: unity gain lies outside the 50 kHz to 3.525 MHz tones, no margin
  * An unstable loop at the start load leaves no settled state to read, but the worse
  * of the two margins can then be no better than the start margin, so that is printed.
  if start_margin_deg lt 0
    let phase_margin_deg = start_margin_deg
    print phase_margin_deg
  end
end
.endc
.end
