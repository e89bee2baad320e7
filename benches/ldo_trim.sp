ldo_trim: best of the eight trim codes at three reference voltages

.include benches/board.inc

Vvddh vddh 0 {vddh}
Vvdd vdd 0 {vdd}

* REFERENCE AND TRIM PINS
Vreference reference 0 0.6
Rreference reference vref 2k
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Bpin0 pin0 0 V = v(vdd)*v(code0)
Bpin1 pin1 0 V = v(vdd)*v(code1)
Bpin2 pin2 0 V = v(vdd)*v(code2)
Rtrim0 pin0 trim0 1k
Rtrim1 pin1 trim1 1k
Rtrim2 pin2 trim2 1k

* REGULATOR AND LOADS
Xregulator vddh vdd vref trim0 trim1 trim2 vreg fb fb xc loaded_regulator

.control
set num_threads=1
let references = vector(3)*0.03 + 0.57
let best_codes = vector(3)
let best_errors = vector(3)
* CODE SEARCH
* The rail falls or rises by one tap per code, so the error has one minimum over the codes.
* The search starts at code 4 and widens the range of codes run, one at a time, until the
* best code has a worse neighbour on each side or sits at the end of the range.
let n = 0
while n lt 3
  let reference_v = references[n]
  alter Vreference dc = reference_v
  let best_codes[n] = -1
  let best_errors[n] = 100
  let code = 4
  let lowest = 4
  let highest = 4
  let searching = 1
  while searching
    alter Vcode0 dc = code % 2
    alter Vcode1 dc = floor(code/2) % 2
    alter Vcode2 dc = floor(code/4)
    op
    let error = abs(v(vreg)/1.2 - 1)*100
    echo reference $&reference_v code $&code rail $&v(vreg)
    if error lt best_errors[n]
      let best_errors[n] = error
      let best_codes[n] = code
    end
    destroy
    let searching = 0
    if (best_codes[n] eq lowest) and (lowest gt 0)
      let lowest = lowest - 1
      let code = lowest
      let searching = 1
    else
      if (best_codes[n] eq highest) and (highest lt 7)
        let highest = highest + 1
        let code = highest
        let searching = 1
      end
    end
  end
  let n = n + 1
end

let best_code_570mv = best_codes[0]
let best_code_600mv = best_codes[1]
let best_code_630mv = best_codes[2]
let error_pct = vecmax(best_errors)
print best_errors
print best_code_570mv best_code_600mv best_code_630mv error_pct
.endc
.end
