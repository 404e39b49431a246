{#- Control steps of the benches that work at the code nearest 500 MHz: code sources set with alter,
    a run until OUT has risen often enough, and the successive-approximation search. -#}

{% macro state(extra=[]) -%}
* Search state, held in the const plot across runs
{%- for name in ['failed', 'tstop', 'seen', 'tries', 'hi', 't_rise', 't_first', 't_last', 'trial', 'b',
                 'phase', 'c', 'base', 'stride', 'width', 'top', 'lo', 'have_lo', 'hi_code', 'k', 'f_trial',
                 'f_trial_mhz', 'best', 'guess'] + extra %}
let {{ name }} = 0
{%- endfor %}
let f_best = -1e12
{%- endmacro %}

{% macro set_code(var) -%}
* Drive every code pin from {{ var }}
{%- for pin, bar, k in code_bits %}
let b = floor({{ var }} / {{ 2 ** k }}) - 2 * floor({{ var }} / {{ 2 ** (k + 1) }})
alter v{{ pin | lower }} dc = b * vdd_v
alter v{{ bar | lower }} dc = (1 - b) * vdd_v
{%- endfor %}
{%- endmacro %}

{% macro run_rises(tag, guess, need, first, last) -%}
* Run until OUT has risen {{ need }} times, in at most {{ max_tries }} runs that double the stop time; time
* rises {{ first }} to {{ last }} and add up the high time between them
let tstop = {{ guess }}
let seen = 0
let tries = 0
while seen < {{ need }}
  if tries >= {{ max_tries }}
    let failed = 1
    let tstop = tstop / 2
    echo "{{ tag }}: OUT rose $&seen times in $&tstop s, fewer than {{ need }}"
    break
  end
  destroy all
  tran {{ step }} $&tstop 0 {{ step }}
  let y = v(OUT)
  let t = time
  let n = length(t)
  let seen = 0
  let hi = 0
  let i = 1
  while i < n
    let y0 = y[i - 1] - vdd_v / 2
    let y1 = y[i] - vdd_v / 2
    if y0 < 0 & y1 >= 0
      let seen = seen + 1
      let t_rise = t[i - 1] + (t[i] - t[i - 1]) * y0 / (y0 - y1)
      if seen = {{ first }}
        let t_first = t_rise
      end
      if seen = {{ last }}
        let t_last = t_rise
      end
      if seen >= {{ need }}
        break
      end
    end
    if y0 >= 0 & y1 < 0
      if seen >= {{ first }} & seen < {{ last }}
        let hi = hi + t[i - 1] + (t[i] - t[i - 1]) * y0 / (y0 - y1) - t_rise
      end
    end
    let i = i + 1
  end
  let tstop = 2 * tstop
  let tries = tries + 1
end
{%- endmacro %}

{% macro start_fine() -%}
{%- set fine = 2 ** d.nf -%}
* Search the fine codes of coarse code c
let base = c * {{ fine }}
let stride = 1
let width = {{ d.nf }}
let top = base + {{ fine - 1 }}
let lo = base
let have_lo = 0
let hi_code = -1
let k = width - 1
{%- endmacro %}

{% macro search(tag) -%}
{%- set fine = 2 ** d.nf -%}
* Search for the code nearest 500 MHz. Coarse codes overlap, so the code order is not monotonic across
* a coarse step. Phase 1 finds the largest coarse code at or below 500 MHz at fine code 0, phase 2 the
* largest fine code at or below 500 MHz in a coarse code, and phase 3 looks at the top of the next
* lower coarse code, whose fine range is searched too while it still reaches above 500 MHz. Each
* search times both ends of its last step, and every timed code is a candidate.
let phase = 1
let base = 0
let stride = {{ fine }}
let width = {{ d.nc }}
let top = {{ (2 ** d.nc - 1) * fine }}
let lo = 0
let have_lo = 0
let hi_code = -1
let k = width - 1
while phase > 0 & failed = 0
  * Next trial: a step of the search, an end of its last step, or a lower coarse code's top
  let trial = -1
  if phase = 3
    let trial = c * {{ fine }} + {{ fine - 1 }}
  else
    if k >= 0
      let trial = lo + stride * (2 ^ k)
    else
      if have_lo = 0
        let trial = lo
        let have_lo = 1
      else
        if lo + stride <= top & hi_code <> lo + stride
          let trial = lo + stride
          let hi_code = trial
        end
      end
    end
  end

  * A search that has timed its ends hands over to the next phase
  if trial < 0
    if phase = 1
      let phase = 2
      let c = floor(lo / {{ fine }})
    else
      let phase = 0
      if lo < top & c > 0
        let phase = 3
        let c = c - 1
      end
    end
    if phase = 2
      {{ start_fine() | indent(6) }}
    end
  else
    * Time the trial from a stopped ring: its first period settles, the second is timed
    {{ set_code('trial') | indent(4) }}
    {{ run_rises(tag, trial_ns ~ 'n', 3, 2, 3) | indent(4) }}
    if failed = 0
      let f_trial = 1 / (t_last - t_first)
      let f_trial_mhz = f_trial / 1e6
      echo "{{ tag }}: trial $&trial at $&f_trial_mhz MHz"
      if abs(f_trial - 500e6) < abs(f_best - 500e6)
        let best = trial
        let f_best = f_trial
      end

      * Step the search, or go on below a lower coarse code's top that still reaches above 500 MHz
      if phase = 3
        let phase = 0
        if f_trial > 500e6
          let phase = 2
          {{ start_fine() | indent(10) }}
        end
      else
        if k >= 0
          if f_trial <= 500e6
            let lo = trial
            let have_lo = 1
          else
            let hi_code = trial
          end
          let k = k - 1
        end
      end
    end
  end
end
{%- endmacro %}
