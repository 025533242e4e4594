*ng_script
* ----------------------------------------------------------------------------
* window_ends.sp    charge integral interpolated at the window ends
* ----------------------------------------------------------------------------

* The benches that average a current over windows source this script with
* window_p, the integral of the charge, and at_times, the window ends. at_p
* holds window_p at each end, interpolated between the time points around
* it. An end outside the run keeps 1, which no integral of a charge
* reaches, so the caller can tell it was not placed. Names start with win_
* so that the caller's own loop variables are left alone.
let win_count = length(at_times)
let at_p = vector(win_count)*0 + 1
let win_k = 0
while win_k lt win_count
  let win_x = at_times[win_k]
  let win_n = mean(time lt win_x)*length(time)
  let win_n = win_n - (win_n gt length(time) - 1)
  let win_n0 = win_n - 1
  let win_t1 = time[win_n0]
  let win_t2 = time[win_n]
  let win_p1 = window_p[win_n0]
  let win_p2 = window_p[win_n]
  let at_p[win_k] = win_p1 + (win_p2 - win_p1)*(win_x - win_t1)/(win_t2 - win_t1)
  let win_k = win_k + 1
end
