* TONE AT A SET OUTPUT SWING
* The caller sets tone_swing (V peak-to-peak, differential) and the transient (tone_step,
* tone_stop, tone_start, and tone_periods, the whole 200 MHz periods at the end that HD3 is
* read from). The smaller of twice the fundamental and the peak-to-peak value over those
* periods must land from tone_swing to 1% above it. The photocurrent rides on idark + Ipp/2
* and is scaled; with tone_input (A peak-to-peak) it is fixed and the gain pin is searched
* from 0 V to vdd instead. tone_model skips the chain's settle check. tone_state ends as 1
* in the window, 2 short at vdd, 3 over at 0 V, or 0.
let tone_dark = @ipd[dc]
set tone_idark = "$&tone_dark"
let tone_pin = @vgain_src[dc]
set tone_pin = "$&tone_pin"
let tone_aim = 1.005*$tone_swing
set tone_aim = "$&tone_aim"
set tone_state = 0
set tone_count = 0
unset tone_unsettled
unset tone_low_swing
unset tone_high_swing

* FIRST SIZE
if $?tone_input
  set tone_ipp = $tone_input
  set tone_sized = 1
  set tone_small = $tone_aim
  set tone_low = 0
  let tone_top = @vdd[dc]
  set tone_top = "$&tone_top"
  set tone_high = $tone_top
else
  * in the dark, then once more at the light that this size gives
  ac lin 1 200meg 200meg
  let tone_size = $tone_aim/mag(v(outp) - v(outn))
  set tone_ipp = "$&tone_size"
  set tone_sized = 0
end

* ONE LIT POINT AND TRANSIENT A PASS
repeat 7
  let tone_average = $tone_idark + $tone_ipp/2
  let tone_amplitude = $tone_ipp/2
  alter @ipd[dc] = tone_average
  alter @ipd[sin] = [ $&tone_average $&tone_amplitude 200meg ]

  * gain pin between two transients, in dB, or else for the small-signal aim
  if $?tone_input
    set tone_search = 1
    if $?tone_low_swing
      if $?tone_high_swing
        set tone_search = 0
      end
    end

    if $tone_search = 0
      * A tenth of the bracket is kept from either end, so that a pin close to one already
      * run cannot stall the search.
      let tone_middle = $tone_low + ($tone_high - $tone_low)*ln($tone_aim/$tone_low_swing)/ln($tone_high_swing/$tone_low_swing)
      let tone_margin = ($tone_high - $tone_low)/10
      if tone_middle < $tone_low + tone_margin
        let tone_middle = $tone_low + tone_margin
      end
      if tone_middle > $tone_high - tone_margin
        let tone_middle = $tone_high - tone_margin
      end
      set tone_pin = "$&tone_middle"
    else
      set tone_pin = $tone_high
      alter @vgain_src[dc] = $tone_pin
      ac lin 1 200meg 200meg
      let tone_estimate = $tone_ipp*mag(v(outp) - v(outn))
      set tone_upper = "$&tone_estimate"
      if tone_estimate > $tone_small
        set tone_pin = $tone_low
        alter @vgain_src[dc] = $tone_pin
        ac lin 1 200meg 200meg
        let tone_estimate = $tone_ipp*mag(v(outp) - v(outn))
        set tone_lower = "$&tone_estimate"
        if tone_estimate < $tone_small
          set tone_left = $tone_low
          set tone_right = $tone_high
          repeat 8
            let tone_middle = ($tone_left + $tone_right)/2
            set tone_middle = "$&tone_middle"
            alter @vgain_src[dc] = $tone_middle
            ac lin 1 200meg 200meg
            let tone_estimate = $tone_ipp*mag(v(outp) - v(outn))
            if tone_estimate < $tone_small
              set tone_left = $tone_middle
              set tone_lower = "$&tone_estimate"
            else
              set tone_right = $tone_middle
              set tone_upper = "$&tone_estimate"
            end
          end
          * last step in dB between the two pins left
          let tone_middle = $tone_left + ($tone_right - $tone_left)*ln($tone_small/$tone_lower)/ln($tone_upper/$tone_lower)
          set tone_pin = "$&tone_middle"
        end
      end

      * The small signal can point back at the end already run when it misjudges the swing
      * there, so the pin then steps a fiftieth of the bracket inwards instead.
      if $?tone_low_swing
        if $tone_pin = $tone_low
          let tone_middle = $tone_low + ($tone_high - $tone_low)/50
          set tone_pin = "$&tone_middle"
        end
      end
      if $?tone_high_swing
        if $tone_pin = $tone_high
          let tone_middle = $tone_high - ($tone_high - $tone_low)/50
          set tone_pin = "$&tone_middle"
        end
      end
    end
    alter @vgain_src[dc] = $tone_pin
  end

  op
  if $?tone_model
    let settled = 1
  else
    .include settle_chain.inc
  end
  if settled = 0
    set tone_unsettled
    break
  end

  if $tone_sized = 0
    ac lin 1 200meg 200meg
    let tone_size = $tone_aim/mag(v(outp) - v(outn))
    set tone_ipp = "$&tone_size"
    set tone_sized = 1
  else
    tran $tone_step $tone_stop $tone_start
    let tone_count = $tone_count + 1
    set tone_count = "$&tone_count"

    * swings over the measured periods
    let tone_out = v(outp) - v(outn)
    let tone_end = time[length(time) - 1]
    let tone_begin = tone_end - $tone_periods/200e6
    let tone_cosine = tone_out*cos(2*pi*200e6*time)
    let tone_sine = tone_out*sin(2*pi*200e6*time)
    meas tran tone_in_phase integ tone_cosine from=$&tone_begin to=$&tone_end > /dev/null
    meas tran tone_quadrature integ tone_sine from=$&tone_begin to=$&tone_end > /dev/null
    meas tran tone_max max tone_out from=$&tone_begin to=$&tone_end > /dev/null
    meas tran tone_min min tone_out from=$&tone_begin to=$&tone_end > /dev/null
    let tone_fundamental = 4*sqrt(tone_in_phase^2 + tone_quadrature^2)/(tone_end - tone_begin)
    let tone_least = tone_max - tone_min
    if tone_fundamental < tone_least
      let tone_least = tone_fundamental
    end
    let tone_ipp_ua = 1e6*$tone_ipp
    let tone_least_mv = 1e3*tone_least
    echo "tone transient $tone_count with $&tone_ipp_ua uApp and $tone_pin V on the pin gives $&tone_least_mv mVpp"

    if tone_least >= $tone_swing & tone_least <= 1.01*$tone_swing
      set tone_state = 1
      break
    end

    * pin bracket
    if $?tone_input
      if tone_least < $tone_swing
        if $tone_pin >= $tone_top
          set tone_state = 2
          break
        end
        set tone_low = $tone_pin
        set tone_low_swing = "$&tone_least"
      else
        if $tone_pin <= 0
          set tone_state = 3
          break
        end
        set tone_high = $tone_pin
        set tone_high_swing = "$&tone_least"
      end
      set tone_knob = $tone_small
    else
      set tone_knob = $tone_ipp
    end
    if $tone_count >= 6
      break
    end

    * next size, from the swing's power law over the last two transients
    let tone_power = 1
    if $tone_count > 1
      let tone_slope = ln(tone_least/$tone_last_swing)/ln($tone_knob/$tone_last_knob)
      if tone_slope > 0.2 & tone_slope < 2
        let tone_power = tone_slope
      end
    end
    set tone_last_knob = $tone_knob
    set tone_last_swing = "$&tone_least"
    let tone_knob = $tone_knob*($tone_aim/tone_least)^(1/tone_power)
    if $?tone_input
      set tone_small = "$&tone_knob"
    else
      set tone_ipp = "$&tone_knob"
    end
  end
end

* RESULT
if $tone_state = 1
  let tone_ipp_ua = 1e6*$tone_ipp
  echo "tone_ipp_ua = $&tone_ipp_ua"
  echo "tone_transients = $tone_count"
  echo "$tone_ipp" > tone.ipp
end
if $tone_state = 0
  if $?tone_unsettled = 0
    echo "tone outside its swing window after $tone_count transients: no HD3 figure is printed"
  end
end
