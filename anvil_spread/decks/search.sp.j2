{#- Constraint search in a deck -#}

{% macro judge(s, reference) -%}
{% if s.until -%}
* a pulse is judged when the clock falls, and a level left at 0 fails
let final = 0
meas tran final find v({{ s.out }}) at={{ s.until }}
{% else -%}
let final = v({{ s.out }})[length(v({{ s.out }})) - 1]
{% endif -%}
set passed = 0
set has_merit = 0
{% if s.criterion == "pushout" -%}
* a delay left at 0 means the output never reached its new value
let delay = 0
if final {{ ">" if s.q else "<" }} {{ s.targ_val }}
  meas tran delay trig v({{ s.trig }}) val={{ s.trig_val }} td=$&t_trig {{ s.trig_edge }}=1 targ v({{ s.out }}) val={{ s.targ_val }} td=$&t_trig {{ s.out_edge }}=LAST
end
{% if s.until -%}
* The pulse must reach the full level and not fall below it before the clock falls, so a pulse
* cut short never passes; a drop left beyond that time means none was found.
if delay > 0
  let t_full = 0
  meas tran t_full when v({{ s.out }})={{ s.full }} rise=1 td=$&t_trig
  let t_drop = 2 * {{ s.until }}
  if t_full > 0
    meas tran t_drop when v({{ s.out }})={{ s.full }} fall=1 td=$&t_full
  end
  if (t_full <= 0) | (t_drop < {{ s.until }})
    let delay = 0
  end
end
{% endif -%}
{% if reference -%}
if delay > 0
  set reference_value = "$&delay"
  set passed = 1
end
{%- else -%}
if delay > 0
  let excess = delay / $reference_value - 1
  if excess <= {{ s.bound }}
    set passed = 1
  end
  if excess > 0
    let merit = ln(excess / {{ s.bound }})
    set merit = "$&merit"
    set has_merit = 1
  end
end
{%- endif %}
{%- else -%}
* a peak left at the far rail fails, so a missing measurement is never a pass
let peak = {{ s.far }}
meas tran peak {{ "min" if s.q else "max" }} v({{ s.out }}) from=$&t_trig to=$&t_stop
let excursion = abs(peak - {{ s.rail }}) / {{ s.vdd }}
let drift = abs(final - {{ s.rail }}) / {{ s.vdd }}
if (excursion <= {{ s.bound }}) & (drift <= {{ s.bound }})
  set passed = 1
end
{% if reference -%}
set reference_value = "$&excursion"
{%- else -%}
if excursion > 0
  let merit = ln(excursion / {{ s.bound }})
  set merit = "$&merit"
  set has_merit = 1
end
{%- endif %}
{%- endif %}
destroy all
{%- endmacro %}

{#- A merit that moves by at most this share between two trials on one side marks a step-like pass curve. -#}
{% set flat = 0.02 %}
{#- Newton steps need a nominal slope whose two merit lengths span at least this many resolutions. -#}
{% set smooth = 4 %}
{#- The caller runs one trial at s_x (an offset or a width in seconds, passing on the larger side) and sets
$passed, $has_merit and $merit, the merit ln(excess / bound). A chain's vectors carry its name: CHAIN_dK is
the deviation found at its K-th point, CHAIN_slope the last merit slope of a nominal chain. -#}
{% macro search(s) -%}
* {{ s.name }}: {{ s.criterion }}
{% if s.index == 0 and s.slope is none -%}
let {{ s.chain }}_slope = 0
{% endif -%}
{% if s.run_reference -%}
* The reference serves every later search of the chain at the same slew of the timing edge.
set reference_value = "none"
let s_x = {{ s.reference }}
{{ caller(True) }}
set {{ s.reference_var }}_passed = $passed
set {{ s.reference_var }} = "$reference_value"
{% endif -%}
set passed = ${{ s.reference_var }}_passed
set reference_value = "${{ s.reference_var }}"
let {{ s.chain }}_d{{ s.index }} = 0
if $passed = 1
{%- if s.above %}
  * start from the largest value that the other histories found at this point, held within its bounds
  let s_start = {{ s.above[0] }}
{%- for term in s.above[1:] %}
  if {{ term }} > s_start
    let s_start = {{ term }}
  end
{%- endfor %}
{%- else %}
  * start from the prediction of the points searched before, held within its bounds
  let s_start = {{ s.nominal }} + {{ s.prediction }}
{%- endif %}
  if s_start < {{ s.clamp_low }}
    let s_start = {{ s.clamp_low }}
  end
  if s_start > {{ s.clamp_high }}
    let s_start = {{ s.clamp_high }}
  end
{% if s.slope is none %}
  let s_low = {{ s.low }}
  let s_high = {{ s.high }}
  let s_slope = {{ s.chain }}_slope
{% else %}
  let s_low = s_start - {{ s.width }}
  let s_high = s_start + {{ s.width }}
  if s_low < {{ s.floor }}
    let s_low = {{ s.floor }}
  end
  let s_slope = {{ s.slope }}
{% endif %}
{% if s.slope is none %}
  * Stride from two merit lengths, but no shorter than a 64th of the bracket, so that a step-like
  * pass curve is still crossed in a few trials.
  let s_stride_first = {{ s.stride }}
  if s_slope < 0
    let s_stride_first = 2 / abs(s_slope)
    if s_stride_first < {{ s.least_stride }}
      let s_stride_first = {{ s.least_stride }}
    end
  end
{% else %}
  * A predicted start lies within a few picoseconds of the crossing, so strides start short.
  let s_stride_first = {{ s.least_stride }}
{% endif %}
{%- if s.above %}
  * The value another history found usually passes or lies within a few resolutions, so strides start at one.
  let s_stride_first = {{ s.tol }}
{%- endif %}
  let s_smooth = 0
  if s_slope < 0
    if 2 / abs(s_slope) >= {{ smooth * s.tol }}
      let s_smooth = 1
    end
  end
  let s_stride = 0
  let s_newton = 0
  let s_newton_inside = 0
  let s_newton_blocked = 0
  let s_fail_end = 0
  let s_pass_end = 0
  let s_fail_set = 0
  let s_pass_set = 0
  let s_fail_scaled = 0
  let s_pass_scaled = 0
  let s_fail_merit = 0
  let s_pass_merit = 0
  let s_fail_merit_set = 0
  let s_pass_merit_set = 0
  let s_kept = 0
  let s_flat = 0
  let s_widened = 0
  let s_count = 0
  let s_state = 0
  let s_x = s_start
  while s_state = 0
{{ caller(False) | indent(4, True) }}
    let s_count = s_count + 1
    let s_merit = 0
    if $has_merit = 1
      let s_merit = $merit
    end
    if (s_newton_inside = 1) & ($has_merit = 0)
      let s_newton_blocked = 1
    end
    let s_newton_inside = 0

    * A merit that barely moves between two trials on one side marks a step-like pass curve, on
    * which regula falsi creeps, so the search halves from then on.
    if $has_merit = 1
      if ($passed = 1) & (s_pass_set = 1) & (s_pass_merit_set = 1)
        if abs(s_merit - s_pass_merit) <= {{ flat }} * abs(s_pass_merit)
          let s_flat = 1
        end
      end
      if ($passed = 0) & (s_fail_set = 1) & (s_fail_merit_set = 1)
        if abs(s_merit - s_fail_merit) <= {{ flat }} * abs(s_fail_merit)
          let s_flat = 1
        end
      end
    end

    * Keep the trial as the pass or the fail end. The scaled merits are those regula falsi uses,
    * halved at an end kept twice (the Illinois rule).
    if $passed = 1
      let s_pass_end = s_x
      let s_pass_set = 1
      let s_pass_scaled = s_merit
      let s_pass_merit = s_merit
      let s_pass_merit_set = $has_merit
      if (s_kept = 1) & (s_fail_merit_set = 1)
        let s_fail_scaled = s_fail_scaled / 2
      end
      let s_kept = 1
    else
      let s_fail_end = s_x
      let s_fail_set = 1
      let s_fail_scaled = s_merit
      let s_fail_merit = s_merit
      let s_fail_merit_set = $has_merit
      if (s_kept = 2) & (s_pass_merit_set = 1)
        let s_pass_scaled = s_pass_scaled / 2
      end
      let s_kept = 2
    end
{%- if s.above %}
    * A pass at the value that another history found ends the search, because only the largest is written.
    if (s_count = 1) & ($passed = 1)
      let s_state = 1
    end
    if s_state = 0
{%- endif %}

    if (s_fail_set = 1) & (s_pass_set = 1)
      * The bracket is closed at the resolution, allowing for the rounding of its ends.
      if s_pass_end - s_fail_end <= {{ s.tol * (1 + 1e-6) }}
        let s_state = 1
      else
        * step inside the bracket: regula falsi, else one Newton step on the nominal slope, else halve
        let s_next = (s_fail_end + s_pass_end) / 2
        if s_flat = 0
          if (s_fail_merit_set = 1) & (s_pass_merit_set = 1)
            if s_fail_scaled > s_pass_scaled
              let s_next = s_pass_end - s_pass_scaled * (s_pass_end - s_fail_end) / (s_pass_scaled - s_fail_scaled)
            end
          else
            * A Newton trial that found no merit leaves its end unchanged, and a second one would
            * aim at the same point, so the search halves from then on.
            if (s_smooth = 1) & (s_newton_blocked = 0)
              if s_fail_merit_set = 1
                let s_next = s_fail_end - s_fail_merit / s_slope
                let s_newton_inside = 1
              end
              if s_pass_merit_set = 1
                let s_next = s_pass_end - s_pass_merit / s_slope
                let s_newton_inside = 1
              end
            end
          end
        end

        * Keep half the resolution from both ends, so that a good estimate closes the bracket.
        let s_margin = {{ s.tol / 2 }}
        if (s_pass_end - s_fail_end) / 2 < s_margin
          let s_margin = (s_pass_end - s_fail_end) / 2
        end
        if s_next < s_fail_end + s_margin
          let s_next = s_fail_end + s_margin
        end
        if s_next > s_pass_end - s_margin
          let s_next = s_pass_end - s_margin
        end
        let s_x = s_next
      end
    else
      * step from the one end known towards the other
      if s_fail_set = 0
        let s_direction = -1
        let s_known = s_pass_end
        let s_known_merit = s_pass_merit
        let s_known_merit_set = s_pass_merit_set
        let s_edge = s_low
      else
        let s_direction = 1
        let s_known = s_fail_end
        let s_known_merit = s_fail_merit
        let s_known_merit_set = s_fail_merit_set
        let s_edge = s_high
      end
      * Take one Newton step on the nominal slope, then strides that double, so that a flat or
      * step-like pass curve cannot hold the search to steps of the resolution. A slope whose two
      * merit lengths are within a few resolutions marks a step, where Newton steps lead nowhere.
      if (s_known_merit_set = 1) & (s_smooth = 1) & (s_newton = 0)
        let s_next = s_known - s_known_merit / s_slope + s_direction * {{ s.tol / 2 }}
        let s_newton = 1
        let s_newton_inside = 1
      else
        if s_stride = 0
          let s_stride = s_stride_first
        else
          let s_stride = s_stride * 2
        end
        let s_next = s_known + s_direction * s_stride
      end
      if (s_next - s_known) * s_direction < {{ s.tol }}
        let s_next = s_known + s_direction * {{ s.tol }}
      end

      * A search that reaches an edge widens the bracket once by its own width.
      if (s_next - s_edge) * s_direction >= 0
        if s_known = s_edge
          if s_widened = 1
            let s_state = 2
          else
            let s_widened = 1
            let s_width = s_high - s_low
            if s_direction < 0
              let s_low = s_low - s_width
              if s_low < {{ s.floor }}
                let s_low = {{ s.floor }}
              end
              if s_next < s_low
                let s_next = s_low
              end
              if s_known = s_low
                let s_state = 2
              end
            else
              let s_high = s_high + s_width
              if s_next > s_high
                let s_next = s_high
              end
            end
          end
        else
          let s_next = s_edge
        end
      end
      let s_x = s_next
    end
{%- if s.above %}
    end
{%- endif %}
    if (s_state = 0) & (s_count >= {{ s.limit }})
      let s_state = 3
    end
  end

  * report the pass end, the slope of the merit across the last bracket and the trials
  let s_slope_out = 0
  if (s_state = 1) & (s_fail_merit_set = 1) & (s_pass_merit_set = 1)
    let s_slope_out = (s_pass_merit - s_fail_merit) / (s_pass_end - s_fail_end)
  end
  if s_state = 1
    echo "{{ s.name }} = $&s_pass_end"
    let {{ s.chain }}_d{{ s.index }} = s_pass_end - {{ s.nominal }}
{% if s.slope is none %}
    if s_slope_out < 0
      let {{ s.chain }}_slope = s_slope_out
    end
{% endif %}
  else
    if s_state = 2
      echo "{{ s.name }} = outside-bracket"
    else
      echo "{{ s.name }} = trial-limit"
    end
  end
  echo "{{ s.name }}.slope = $&s_slope_out"
  echo "{{ s.name }}.trials = $&s_count"
  echo "{{ s.name }}.reference = $reference_value"
  echo "{{ s.name }}.start = $&s_start"
else
  echo "{{ s.name }} = reference-failed"
  echo "{{ s.name }}.slope = reference-failed"
  echo "{{ s.name }}.trials = 0"
  echo "{{ s.name }}.reference = reference-failed"
  echo "{{ s.name }}.start = reference-failed"
end
{%- endmacro %}
