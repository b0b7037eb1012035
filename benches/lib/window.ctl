* inputs
if $?window_name
else
  set window_name = read
end
if $?pbias_node
else
  echo "error: $window_name: pbias_node is not set"
  quit 1
end
let found = 0
let found = length(window_after)
if found < 1
  echo "error: $window_name: window_after is not set"
  quit 1
end
foreach node vcc a b so0 so1 so2 so3 so4 so5 so6 so7 $pbias_node
  let found = 0
  let found = length(v($node))
  if found < 2
    echo "error: $window_name: no vector v($node)"
    quit 1
  end
end
if $?late
  foreach node sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7
    let found = 0
    let found = length(v($node))
    if found < 2
      echo "error: $window_name: no vector v($node)"
      quit 1
    end
  end
end

* levels
let vsup = v(vcc)[0]
if vsup < 0.5
  echo "error: $window_name: v(vcc) starts at $&vsup V"
  quit 1
end
let half = vsup/2
let high = 0.9*vsup
let pb = v($pbias_node)

* crossings
* found in the vectors rather than with meas, which keeps its old value when it finds nothing
let nsamp = length(time)
let tend = time[nsamp-1]
let tbefore = time[0,nsamp-2]
let tafter = time[1,nsamp-1]
foreach line a b so0 so1 so2 so3 so4 so5 so6 so7
  let sig = v($line)
  let above = sig ge half
  let edge_$line = above[1,nsamp-1] - above[0,nsamp-2]
  let cross_$line = tbefore + (tafter - tbefore)*(half - sig[0,nsamp-2])/(sig[1,nsamp-1] - sig[0,nsamp-2] + (1 - abs(edge_$line))*1e30)
end
let sig = v(b)
let above = sig ge high
let edge_bhigh = above[1,nsamp-1] - above[0,nsamp-2]
let cross_bhigh = tbefore + (tafter - tbefore)*(high - sig[0,nsamp-2])/(sig[1,nsamp-1] - sig[0,nsamp-2] + (1 - abs(edge_bhigh))*1e30)

* window start, b through mid-rail
let inside = (edge_b lt 0)*(cross_b ge window_after)
let window_start = vecmin(cross_b*inside + (1 - inside)*1e30)
if window_start > tend
  echo "error: $window_name: B does not fall after the window may open"
  quit 1
end

* resting level, pbias as b leaves 90 percent
let inside = (edge_bhigh lt 0)*(cross_bhigh le window_start)
let rest_time = vecmax(cross_bhigh*inside - (1 - inside)*1e30)
if rest_time < time[0]
  echo "error: $window_name: B is not high before it falls"
  quit 1
end
let iq = floor(mean(time lt rest_time)*nsamp + 0.5)
if iq < 1
  let iq = 1
end
let fq = (rest_time - time[iq-1])/(time[iq] - time[iq-1])
let pbias_rest = pb[iq-1] + fq*(pb[iq] - pb[iq-1])

* phase a of the read
let inside = (edge_a lt 0)*(cross_a ge window_start)
let a_fall = vecmin(cross_a*inside + (1 - inside)*1e30)
if a_fall > tend
  echo "error: $window_name: A does not fall after B"
  quit 1
end
* a read followed only to its decision may stop before a rises
let inside = (edge_a gt 0)*(cross_a gt a_fall)
let a_rise = vecmin(cross_a*inside + (1 - inside)*1e30)
if a_rise > tend
  if $?late
    echo "error: $window_name: A does not rise after its fall"
    quit 1
  end
  let a_rise = tend
end

* window stop, the first output falling through mid-rail
* a rising output never ends the window
let window_stop = 1e30
let last_stop = -1e30
let last_bit = -1
let late_outputs = 0
let bit = 0
foreach line so0 so1 so2 so3 so4 so5 so6 so7
  let inside = (edge_$line lt 0)*(cross_$line gt window_start)*(cross_$line le a_rise)
  let tout_$line = vecmin(cross_$line*inside + (1 - inside)*1e30)
  if tout_$line < window_stop
    let window_stop = tout_$line
  end
  if tout_$line > tend
    let late_outputs = late_outputs + 1
  else
    if tout_$line > last_stop
      let last_stop = tout_$line
      let last_bit = bit
    end
  end
  let bit = bit + 1
end
if window_stop > tend
  echo "error: $window_name: no output falls after B before A rises"
  quit 1
end

* pbias extremes in the window, ends included
let iq = floor(mean(time lt window_start)*nsamp + 0.5)
let fq = (window_start - time[iq-1])/(time[iq] - time[iq-1])
let pbias_start = pb[iq-1] + fq*(pb[iq] - pb[iq-1])
let iq = floor(mean(time lt window_stop)*nsamp + 0.5)
let fq = (window_stop - time[iq-1])/(time[iq] - time[iq-1])
let pbias_stop = pb[iq-1] + fq*(pb[iq] - pb[iq-1])
let inside = (time gt window_start)*(time lt window_stop)
let pbias_high = vecmax(pb*inside - (1 - inside)*1e30)
let pbias_low = vecmin(pb*inside + (1 - inside)*1e30)
foreach value pbias_start pbias_stop
  if $value > pbias_high
    let pbias_high = $value
  end
  if $value < pbias_low
    let pbias_low = $value
  end
end

* after the decision, pbias until a rises and the last sense node's final level
* An output still above mid-rail when a rises has not decided, and the highest
* of those stands for the latest bit.
if $?late
  let iq = floor(mean(time lt a_rise)*nsamp + 0.5)
  let fq = (a_rise - time[iq-1])/(time[iq] - time[iq-1])
  let pbias_end = pb[iq-1] + fq*(pb[iq] - pb[iq-1])
  if late_outputs > 0
    let late_level = -1e30
    let bit = 0
    foreach line so0 so1 so2 so3 so4 so5 so6 so7
      let sig = v($line)
      let level = sig[iq-1] + fq*(sig[iq] - sig[iq-1])
      if tout_$line > tend
        if level > late_level
          let late_level = level
          let last_bit = bit
        end
      end
      let bit = bit + 1
    end
  end
  set last_name = "$&last_bit"
  let sig = v(sn$last_name)
  let sn_final = sig[iq-1] + fq*(sig[iq] - sig[iq-1])
  let inside = (time gt window_stop)*(time lt a_rise)
  let pbias_late_low = vecmin(pb*inside + (1 - inside)*1e30)
  foreach value pbias_stop pbias_end
    if $value < pbias_late_low
      let pbias_late_low = $value
    end
  end
end
