*ng_script
* Sourced by the driven tile benches before their run, with WINDOW_STARTS and WINDOW_ENDS set, to play the
* sequencers' clock charge as a PWL into vclock_charge. Inside each window every edge of CLK draws its
* charge as a triangle of CLOCK_WIDTH from the edge's mid-ramp on the board, 5.5 ns and every 12.5 ns
* after. Outside the windows the same charge flows as its mean current.
.control
* CLOCK CHARGE
let clock_mean = clock_peak * clock_width / 2 / 12.5n
let window_count = length(window_starts)
let clock_edges = 0
let window = 0
while window < window_count
  let clock_edges = clock_edges + floor((window_ends[window] - window_starts[window]) / 12.5n) + 2
  let window = window + 1
end
let clock_wave = 0 * vector(2 * (3 * clock_edges + 4 * window_count + 2))
let vertex = 0
let clock_wave[0] = 0
let clock_wave[1] = clock_mean
let vertex = 1
let window = 0
while window < window_count
  let opening = window_starts[window]
  let closing = window_ends[window]
  if opening <= clock_wave[2 * vertex - 2] + 2n
    echo "Error: the clock charge's windows overlap or do not rise"
  end
  let clock_wave[2 * vertex] = opening - 1n
  let clock_wave[2 * vertex + 1] = clock_mean
  let clock_wave[2 * vertex + 2] = opening
  let clock_wave[2 * vertex + 3] = 0
  let vertex = vertex + 2
  let edge = ceil((opening - 5.5n) / 12.5n)
  while 5.5n + edge * 12.5n + clock_width < closing
    let at = 5.5n + edge * 12.5n
    let clock_wave[2 * vertex] = at
    let clock_wave[2 * vertex + 1] = 0
    let clock_wave[2 * vertex + 2] = at + clock_width / 2
    let clock_wave[2 * vertex + 3] = clock_peak
    let clock_wave[2 * vertex + 4] = at + clock_width
    let clock_wave[2 * vertex + 5] = 0
    let vertex = vertex + 3
    let edge = edge + 1
  end
  let clock_wave[2 * vertex] = closing
  let clock_wave[2 * vertex + 1] = 0
  let clock_wave[2 * vertex + 2] = closing + 1n
  let clock_wave[2 * vertex + 3] = clock_mean
  let vertex = vertex + 2
  let window = window + 1
end
let clock_wave[2 * vertex] = 1
let clock_wave[2 * vertex + 1] = clock_mean
let vertex = vertex + 1
let clock_wave = clock_wave[0, 2 * vertex - 1]
alter @vclock_charge[pwl] = clock_wave
.endc
