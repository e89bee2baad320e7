ldo_loop: regulator loop gain at the start load and at the settled load

.include benches/board.inc

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs

* REGULATOR AND LOADS, LOOP BROKEN AT FB
Xregulator vddh vdd vref trim0 trim1 trim2 vreg fb fbin xc loaded_regulator
Lbreak fb fbside 1e6
Binject fbin fbside V = v(level)*(sin(2*pi*400k*time) + sin(2*pi*600k*time) + sin(2*pi*800k*time)
+ + sin(2*pi*1000k*time) + sin(2*pi*1200k*time) + sin(2*pi*1400k*time) + sin(2*pi*1600k*time)
+ + sin(2*pi*2000k*time) + sin(2*pi*2400k*time) + sin(2*pi*2800k*time) + sin(2*pi*3400k*time)
+ + sin(2*pi*4000k*time))
Vlevel level 0 pwl(0 0 22u 0 22.05u 1.5m)
Cbreak stimulus fbin 1
Vstimulus stimulus 0 dc 0 ac 1

* MOTIONAL CURRENT AT THE EQUILIBRIUM
* The current is zero at the operating point, so the .ac sees the full start current. In the
* transient the source finds the corner's own equilibrium by 18.6 us and holds it from there.
Xdrive xc equilibrium_drive

.control
set num_threads=1
save v(fb) v(fbin) v(xdrive.rd1) v(xdrive.rd2) v(xdrive.rd3) v(xdrive.rd4) v(xdrive.rd5) v(xdrive.held) v(xdrive.narrow)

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
* The break is closed for the transient. Twelve tones from 400 kHz to 4 MHz, all on the
* 200 kHz grid of the 5 us window, go in series with fbin once the held level has been read.
* They are closest where the core's amplitude loop bends the phase, between 1 and 3 MHz. The
* rail is settled by then, so the window's mean and slope are removed and no run without tones
* is needed.
alter Lbreak 1e-12
alter Cbreak 1e-18
tran 2n 29u 0 2n

* EQUILIBRIUM
* The hold must lie at or under the equilibrium, so Rd there must not exceed -Rm.
let last = length(time) - 1
let rd_level1_ohm = v(xdrive.rd1)[last]
let rd_level2_ohm = v(xdrive.rd2)[last]
let rd_level3_ohm = v(xdrive.rd3)[last]
let im_narrow_ua = v(xdrive.narrow)[last]*1k
let rd_narrow_ohm = v(xdrive.rd4)[last]
let im_settled_ua = v(xdrive.held)[last]*1k
let rd_settled_ohm = v(xdrive.rd5)[last]
print rd_level1_ohm rd_level2_ohm rd_level3_ohm im_narrow_ua rd_narrow_ohm
if (rd_level1_ohm ge -25) or (rd_level3_ohm le -25)
  echo Error: Rd does not cross -Rm between the coarse levels, no settled load
  quit
end
if rd_settled_ohm gt -25
  echo Error: the held current lies above the equilibrium, no settled load
  quit
end
print im_settled_ua rd_settled_ohm

* TONES
linearize v(fb) v(fbin)
let window = time ge 24u
let centred = (time - mean(time*window)/mean(window))*window
let fb_ac = v(fb) - mean(v(fb)*window)/mean(window)
let in_ac = v(fbin) - mean(v(fbin)*window)/mean(window)
let fb_ac = fb_ac - centred*mean(fb_ac*centred)/mean(centred*centred)
let in_ac = in_ac - centred*mean(in_ac*centred)/mean(centred*centred)
compose tones values 400k 600k 800k 1000k 1200k 1400k 1600k 2000k 2400k 2800k 3400k 4000k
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
  echo settled load: unity gain lies outside the 400 kHz to 4 MHz tones, no margin
  * An unstable loop at the start load leaves no settled state to read, but the worse
  * of the two margins can then be no better than the start margin, so that is printed.
  if start_margin_deg lt 0
    let phase_margin_deg = start_margin_deg
    print phase_margin_deg
  end
end
.endc
.end
