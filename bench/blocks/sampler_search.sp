* ---------------------------------------------------------------------------
* sampler_search.sp    sampler trim search, residual offset and trim range
* ---------------------------------------------------------------------------
.include spice/bias.spice
.include spice/rx_term.spice
.include spice/rx_sampler.spice

.param tail = 8m

* ---------------------------------------------------------------------------
* Supply and reference
* ---------------------------------------------------------------------------
* The sampler takes the bias block's ib13, as the even sampler does in the
* lane. The other outputs are left open.
vsupply  vdd      0      {vdd}
iref     vdd      iref   100u

xbias    iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 ib13 ib14 ib15
+        vdd 0 bias

* ---------------------------------------------------------------------------
* Idle transmitter and receive pads
* ---------------------------------------------------------------------------
* In electrical idle both data pairs of the select split its 8 mA tail, so
* each pad sinks half of it through the 50 ohm back-termination and the
* receive termination in parallel. idiff moves current from one pad to the
* other, which sets the differential input and leaves the common mode.
xbackp   vdd      padp   sky130_fd_pr__res_generic_po  w=12  l=10.2  r=9.2
xbackn   vdd      padn   sky130_fd_pr__res_generic_po  w=12  l=10.2  r=9.2
ipadp    padp     0      {tail / 2}
ipadn    padn     0      {tail / 2}
idiff    padp     padn   0
cpadp    padp     0      200f
cpadn    padn     0      200f

xterm    padp padn vdd 0 rx_term

* ---------------------------------------------------------------------------
* Sampling clock, CMOS levels with 30 ps edges through 50 ohm
* ---------------------------------------------------------------------------
vck      ckdrive  0      pulse(0 {vdd} 200p 30p 30p 220p 500p)
vckb     ckbdrive 0      pulse({vdd} 0 200p 30p 30p 220p 500p)
rck      ckdrive  ck     50
rckb     ckbdrive ckb    50

* ---------------------------------------------------------------------------
* Trim register
* ---------------------------------------------------------------------------
vtrim0   tdrive0  0      0
vtrim1   tdrive1  0      0
vtrim2   tdrive2  0      0
vtrim3   tdrive3  0      0
vtrim4   tdrive4  0      0
vtrim5   tdrive5  0      0
vsign    sdrive   0      0
rtrim0   tdrive0  trim0  200
rtrim1   tdrive1  trim1  200
rtrim2   tdrive2  trim2  200
rtrim3   tdrive3  trim3  200
rtrim4   tdrive4  trim4  200
rtrim5   tdrive5  trim5  200
rsign    sdrive   sign   200

* ---------------------------------------------------------------------------
* Sampler and its loads
* ---------------------------------------------------------------------------
xdut     padp padn ck ckb trim0 trim1 trim2 trim3 trim4 trim5 sign q qb ib13
+        vdd 0 rx_sampler
cq       q        0      10f
cqb      qb       0      10f

.control
set num_threads=1
option noinit
option interp
save v(q) v(padp) v(padn) v(vdd)

* ---------------------------------------------------------------------------
* Step timing
* ---------------------------------------------------------------------------
* Each step solves its own operating point with the clock low and runs
* settle plus count decisions. A decision is read from q 445 ps after the
* middle of its clock edge, before the next decision can move q, by index
* on the 10 ps output grid. In one mismatch sample at tt the 10 ps step
* moved the thresholds by less than 0.1 mV near code 0 and by 0.5 mV at
* full scale against a 2 ps step.
set grid      = 10p
set stop      = 3.2n
set rows      = 321
set first     = 66
set spacing   = 50
set settle    = 1
set count     = 5
set ohms      = 50
set tolerance = 1e-3

op
let level = v(vdd)
set supply = $&level
destroy all

set failed    = 0
set steps_run = 0
set sign      = 1
set magnitude = 0

* ---------------------------------------------------------------------------
* Trim search, then thresholds
* ---------------------------------------------------------------------------
* Search 0 is the trim search at zero input. Its first step, at code 0,
* picks the sign: mostly ones means the threshold lies below the input, so
* the trim must raise it. Each magnitude bit from the top is then kept
* while the decisions still lean the same way.
*
* Searches 1 to 5 bisect the input for the threshold at code 0, +63, -63,
* the found code and the next magnitude. Near its threshold the sampler's
* memory makes it alternate, and the share of ones climbs across a band of
* about 1 mV, so each step is judged by the majority of its decisions. The
* threshold is the mean pad differential of the last step on each side.
* Windows are in volts as commanded, idiff times 50 ohm, which the resistor
* corner scales by 0.85 to 1.21 at the pads.
foreach search 0 1 2 3 4 5
  set active = 1
  if $search eq 0
    set steps = 7
  end
  if $search eq 1
    set code  = 0
    set low   = -0.1
    set high  = 0.1
    set steps = 10
  end
  if $search eq 2
    set code  = 63
    let edge  = $center0 + 0.2
    set low   = $center0
    set high  = $&edge
    set steps = 10
  end
  if $search eq 3
    set code  = -63
    let edge  = $center0 - 0.2
    set low   = $&edge
    set high  = $center0
    set steps = 10
  end
  if $search eq 4
    set code  = $found
    set low   = -0.02
    set high  = 0.02
    set steps = 8
  end
  if $search eq 5
    if $magnitude < 63
      let next = $sign * ($magnitude + 1)
      set code = $&next
    else
      set active = 0
    end
    set low   = -0.02
    set high  = 0.02
    set steps = 8
  end

  if $active
    set low_tested  = 0
    set high_tested = 0
    set low_pad     = 0
    set high_pad    = 0
    set left        = $steps
    while $left > 0
      let remaining = $left - 1
      set left = $&remaining

      * next trial
      if $search eq 0
        let weight = ($left ne 6) * 2 ^ $left
        let trial  = $magnitude + weight
        let signed = $sign * trial
        set weight = $&weight
        set trial  = $&trial
        set code   = $&signed
        set input  = 0
      else
        let middle = ($low + $high) / 2
        set input = $&middle
      end

      * trim register and input
      let size  = abs($code)
      let drive = $supply * (floor(size / 1)  - 2 * floor(size / 2))
      alter vtrim0 dc = $&drive
      let drive = $supply * (floor(size / 2)  - 2 * floor(size / 4))
      alter vtrim1 dc = $&drive
      let drive = $supply * (floor(size / 4)  - 2 * floor(size / 8))
      alter vtrim2 dc = $&drive
      let drive = $supply * (floor(size / 8)  - 2 * floor(size / 16))
      alter vtrim3 dc = $&drive
      let drive = $supply * (floor(size / 16) - 2 * floor(size / 32))
      alter vtrim4 dc = $&drive
      let drive = $supply * (floor(size / 32) - 2 * floor(size / 64))
      alter vtrim5 dc = $&drive
      let drive = $supply * ($code gt 0)
      alter vsign dc = $&drive
      let drive = 0 - ($input) / $ohms
      alter idiff dc = $&drive

      * decisions
      * An index past the end is clamped with only a warning, so a step
      * whose grid is not the expected one fails the run.
      tran $grid $stop
      let points = length(time)
      if points ne $rows
        echo sampler_search: step $steps_run ended with $&points rows, not $rows
        set failed = 1
      end
      let index = $first + $settle * $spacing
      let start = index - $spacing
      let ones  = 0
      let taken = 0
      while taken < $count
        let ones  = ones + (v(q)[index] gt $supply / 2)
        let index = index + $spacing
        let taken = taken + 1
      end
      let last = index - $spacing
      let pad  = mean(v(padp)[start, last] - v(padn)[start, last])
      set tally = $&ones
      set pad   = $&pad
      let shown = 1000 * pad
      let done  = $steps_run + 1
      set steps_run = $&done
      echo step $steps_run code $code input_mv $&shown ones $tally
      destroy all

      * outcome
      if $search eq 0
        if $weight eq 0
          set idle = $pad
          if 2 * $tally > $count
            set sign = 1
          else
            set sign = -1
          end
        else
          if $sign > 0
            let under = 2 * $tally gt $count
          else
            let under = 2 * $tally lt $count
          end
          if under
            set magnitude = $trial
          end
        end
      else
        if 2 * $tally > $count
          set high        = $input
          set high_pad    = $pad
          set high_tested = 1
        else
          set low        = $input
          set low_pad    = $pad
          set low_tested = 1
        end
      end
    end

    * result of the search
    if $search eq 0
      let signed = $sign * $magnitude
      set found = $&signed
      echo trim search code $found
    else
      if $low_tested * $high_tested eq 0
        echo sampler_search: threshold of code $code outside its window
        set failed = 1
      end
      let threshold = ($low_pad + $high_pad) / 2
      let center    = ($low + $high) / 2
      let shown     = 1000 * threshold
      echo threshold code $code mv $&shown
      if $search eq 1
        set threshold0 = $&threshold
        set center0    = $&center
      end
      if $search eq 2
        set threshold_plus = $&threshold
      end
      if $search eq 3
        set threshold_minus = $&threshold
      end
      if $search eq 4
        set threshold_found = $&threshold
      end
      if $search eq 5
        set threshold_next = $&threshold
        set code_next      = $code
      end
    end
  end
end

* ---------------------------------------------------------------------------
* Sign step against the code 0 threshold
* ---------------------------------------------------------------------------
* The tolerance covers the alternating band.
if $sign > 0
  let wrong = $threshold0 gt $idle + $tolerance
else
  let wrong = $threshold0 lt $idle - $tolerance
end
if wrong
  echo sampler_search: sign step disagrees with the code 0 threshold
  set failed = 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
* The closer of the found code and the next magnitude is kept. Each trim
* direction is signed as designed, so a reversed trim prints negative.
* idle_mv is the pad differential at zero input, set by the mismatch of the
* terminations, which the trim search nulls along with the sampler's own.
let residual_mv = 1000 * abs($threshold_found)
let code        = $found
if $magnitude < 63
  if abs($threshold_next) lt abs($threshold_found)
    let residual_mv = 1000 * abs($threshold_next)
    let code        = $code_next
  end
end
let raw_offset_mv = 1000 * $threshold0
let trim_plus_mv  = 1000 * ($threshold_plus - $threshold0)
let trim_minus_mv = 1000 * ($threshold0 - $threshold_minus)
let trim_range_mv = trim_plus_mv
if trim_minus_mv lt trim_plus_mv
  let trim_range_mv = trim_minus_mv
end
let idle_mv = 1000 * $idle

* a failed search prints values that both rows reject, and nothing else
if $failed
  let residual_mv   = 1000
  let trim_range_mv = -1000
  print residual_mv
  print trim_range_mv
else
  print residual_mv
  print trim_range_mv
  print raw_offset_mv
  print code
  print trim_plus_mv
  print trim_minus_mv
  print idle_mv
end
.endc
.end
