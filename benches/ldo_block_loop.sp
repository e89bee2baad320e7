ldo_block_loop: regulator loop gain at the start load, trim code 4

.include benches/board.inc

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}
Xinputs vdd vref trim0 trim1 trim2 chip_inputs

* REGULATOR AND LOADS, LOOP BROKEN AT FB
* The inductor closes the loop for the operating point and opens it for the .ac,
* where the capacitor carries the stimulus into fbin.
Xregulator vddh vdd vref trim0 trim1 trim2 vreg fb fbin xc loaded_regulator
Lbreak fb fbin 1e6
Cbreak stimulus fbin 1
Vstimulus stimulus 0 dc 0 ac 1

.control
set num_threads=1
save v(fb) v(fbin)
op
ac dec 50 1 100Meg

* CROSSOVER
* Every pair of neighbouring points that brackets unity gain is a crossing. The
* crossing is log-interpolated, and the one with the least margin is kept.
let gains = mag(-v(fb)/v(fbin))
let margins = 180 + 180/pi*cph(-v(fb)/v(fbin))
let frequencies = real(frequency)
let count = length(frequencies)
let k = 0
let found = 0
let phase_margin_deg = 1000
while k lt count - 1
  if (gains[k] - 1)*(gains[k+1] - 1) le 0
    let found = 1
    let ratio = log(gains[k])/(log(gains[k]) - log(gains[k+1]))
    let margin = margins[k] + ratio*(margins[k+1] - margins[k])
    if margin lt phase_margin_deg
      let phase_margin_deg = margin
      let crossover_hz = frequencies[k]*(frequencies[k+1]/frequencies[k])^ratio
    end
  end
  let k = k + 1
end
if found eq 0
  echo Error: no unity-gain crossing between 1 Hz and 100 MHz
  quit 1
end

let dc_loop_gain_db = db(gains[0])
let crossover_khz = crossover_hz/1k
print dc_loop_gain_db crossover_khz phase_margin_deg
.endc
.end
