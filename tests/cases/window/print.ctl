let window_start_ns = window_start*1e9
let window_stop_ns = window_stop*1e9
let a_fall_ns = a_fall*1e9
let a_rise_ns = a_rise*1e9
echo "window_start_ns = $&window_start_ns"
echo "window_stop_ns = $&window_stop_ns"
echo "a_fall_ns = $&a_fall_ns"
echo "a_rise_ns = $&a_rise_ns"
echo "pbias_rest_v = $&pbias_rest"
echo "pbias_high_v = $&pbias_high"
echo "pbias_low_v = $&pbias_low"
if $?late
  let last_stop_ns = last_stop*1e9
  echo "last_stop_ns = $&last_stop_ns"
  echo "sn_final_v = $&sn_final"
  echo "pbias_late_low_v = $&pbias_late_low"
  echo "late_outputs = $&late_outputs"
end
