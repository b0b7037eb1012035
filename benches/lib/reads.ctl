* inputs
if $?nreads
else
  echo "error: nreads is not set"
  quit 1
end
foreach node xdut.a xdut.b xdut.c xdut.xpath.len xdut.xpath.csel xdut.cs xdut.ms xdut.pa0 xdut.pa1 xdut.pa2 xdut.pa3 xdut.pb0 xdut.pb1 xdut.pb2 xdut.pb3 vcc vcgsrc rowinfo colinfo dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 exp0 exp1 exp2 exp3 exp4 exp5 exp6 exp7
  let found = 0
  let found = length(v($node))
  if found < 2
    echo "error: no vector v($node)"
    quit 1
  end
end
foreach port 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let found = 0
  let found = length(i(vblp$port))
  if found < 2
    echo "error: no vector i(vblp$port)"
    quit 1
  end
end

* levels
let vsup = v(vcc)[0]
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup
let vcgv = v(vcgsrc)[0]
let cghigh = 0.9*vcgv
if vsup < 0.5
  echo "error: v(vcc) starts at $&vsup V"
  quit 1
end
if vcgv < 0.1
  echo "error: v(vcgsrc) starts at $&vcgv V"
  quit 1
end

* crossings of the phase and sequencer lines
* crossings are found in the vectors, not with meas: a meas that finds nothing keeps
* its old value, and its error message voids the run
let nsamp = length(time)
let tend = time[nsamp-1]
let tbefore = time[0,nsamp-2]
let tafter = time[1,nsamp-1]
let level = half
foreach line a b c cs ms pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3
  let sig = v(xdut.$line)
  let above = sig ge level
  let edge_$line = above[1,nsamp-1] - above[0,nsamp-2]
  let cross_$line = tbefore + (tafter - tbefore)*(level - sig[0,nsamp-2])/(sig[1,nsamp-1] - sig[0,nsamp-2] + (1 - abs(edge_$line))*1e30)
end
let sig = v(xdut.xpath.len)
let above = sig ge level
let edge_len = above[1,nsamp-1] - above[0,nsamp-2]
let cross_len = tbefore + (tafter - tbefore)*(level - sig[0,nsamp-2])/(sig[1,nsamp-1] - sig[0,nsamp-2] + (1 - abs(edge_len))*1e30)

let bits = 0
let gap_bc_a = 1
let gap_latch = 1
let gap_settle = 1
let moves = 0
let t_dout = 0
let timed = 0
let k = 1
let wstart = 0
let tfirst = 0

repeat $nreads

* window of read k: from the a rise that ended the last read, or 0, to the next a fall, or the end
  let inside = (edge_a lt 0)*(cross_a ge wstart)
  let tfall = vecmin(cross_a*inside + (1 - inside)*1e30)
  if tfall > tend
    echo "error: read $&k: A does not fall"
    quit 1
  end
  let inside = (edge_a gt 0)*(cross_a gt tfall)
  let trise = vecmin(cross_a*inside + (1 - inside)*1e30)
  if trise > tend
    echo "error: read $&k: A does not rise after its fall"
    quit 1
  end
  let inside = (edge_a lt 0)*(cross_a gt trise)
  let wend = vecmin(cross_a*inside + (1 - inside)*1e30)
  if wend > tend
    let wend = tend
  end
  if k = 1
    let tfirst = tfall
  end

* b and c: last fall before a rises, first rise after that fall
  let tbc_low = 0
  let tbc_high = 1e30
  foreach line b c
    let inside = (edge_$line lt 0)*(cross_$line ge wstart)*(cross_$line le trise)
    let tdown = vecmax(cross_$line*inside - (1 - inside)*1e30)
    if tdown < wstart
      let iq = floor(mean(time lt wstart)*nsamp + 0.5)
      if iq < 1
        let iq = 1
      end
      let fq = (wstart - time[iq-1])/(time[iq] - time[iq-1])
      let vstart = v(xdut.$line)[iq-1] + fq*(v(xdut.$line)[iq] - v(xdut.$line)[iq-1])
      if vstart ge half
        echo "error: read $&k: $line does not fall before A rises"
        quit 1
      end
      let tdown = wstart
    end
    let inside = (edge_$line gt 0)*(cross_$line gt tdown)*(cross_$line le wend)
    let tup = vecmin(cross_$line*inside + (1 - inside)*1e30)
    if tup > tend
      echo "error: read $&k: $line does not rise after its fall"
      quit 1
    end
    if tdown > tbc_low
      let tbc_low = tdown
    end
    if tup < tbc_high
      let tbc_high = tup
    end
  end
  if tfall - tbc_low < gap_bc_a
    let gap_bc_a = tfall - tbc_low
  end

* latch: last len fall after a falls
  let inside = (edge_len lt 0)*(cross_len ge tfall)*(cross_len le wend)
  let tclose = vecmax(cross_len*inside - (1 - inside)*1e30)
  if tclose < tfall
    echo "error: read $&k: LEN does not fall after A falls"
    quit 1
  end
  if tbc_high - tclose < gap_latch
    let gap_latch = tbc_high - tclose
  end

* address of read k, sampled when a falls
  let iq = floor(mean(time lt tfall)*nsamp + 0.5)
  let fq = (tfall - time[iq-1])/(time[iq] - time[iq-1])
  let rowsample = v(rowinfo)[iq-1] + fq*(v(rowinfo)[iq] - v(rowinfo)[iq-1])
  let colsample = v(colinfo)[iq-1] + fq*(v(colinfo)[iq] - v(colinfo)[iq-1])
  let row = floor(rowsample + 0.5)
  let col = floor(colsample + 0.5)
  let garbled = (abs(rowsample - row) gt 0.1) + (row lt 0)
  if garbled > 0
    echo "error: read $&k: v(rowinfo) = $&rowsample is not a row"
    quit 1
  end
  let garbled = (abs(colsample - col) gt 0.1) + (col lt 0) + (col gt 1)
  if garbled > 0
    echo "error: read $&k: v(colinfo) = $&colsample is not a column"
    quit 1
  end
  set rowname = "$&row"

* word line, control gate and column select: last entry into their level before a rises
* a line with no entry inside the window has been at its level since the window's start
  let iq = floor(mean(time lt trise)*nsamp + 0.5)
  let fq = (trise - time[iq-1])/(time[iq] - time[iq-1])
  let tready = wstart
  let pick = 0
  foreach node wl$rowname cg$rowname xdut.xpath.csel
    let pick = pick + 1
    let level = high
    let dir = 1
    if pick = 2
      let level = cghigh
    end
    if pick = 3
      if col < 0.5
        let level = low
        let dir = -1
      end
    end
    let found = 0
    let found = length(v($node))
    if found < 2
      echo "error: read $&k: no vector v($node)"
      quit 1
    end
    let sig = v($node)
    let above = sig ge level
    let edge = above[1,nsamp-1] - above[0,nsamp-2]
    let crossing = tbefore + (tafter - tbefore)*(level - sig[0,nsamp-2])/(sig[1,nsamp-1] - sig[0,nsamp-2] + (1 - abs(edge))*1e30)
    let vend = sig[iq-1] + fq*(sig[iq] - sig[iq-1])
    let settled = (vend ge level)*(dir gt 0) + (vend lt level)*(dir lt 0)
    if settled < 0.5
      echo "error: read $&k: v($node) is not at its level when A rises"
      quit 1
    end
    let inside = ((edge*dir) gt 0)*(crossing ge wstart)*(crossing le trise)
    let tin = vecmax(crossing*inside - (1 - inside)*1e30)
    if tin > tready
      let tready = tin
    end
  end
  if tfall - tready < gap_settle
    let gap_settle = tfall - tready
  end

* sequencer outputs must not cross half supply while a is low
  foreach line cs ms pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3
    let inside = abs(edge_$line)*(cross_$line ge tfall)*(cross_$line le trise)
    if vecmax(inside) > 0.5
      let moves = moves + 1
    end
  end

* data, sampled 5 ns after a rises
  let tsample = trise + 5e-9
  if tsample > wend
    echo "error: read $&k: no sample 5 ns after A rises before the window ends"
    quit 1
  end
  let iq = floor(mean(time lt tsample)*nsamp + 0.5)
  let fq = (tsample - time[iq-1])/(time[iq] - time[iq-1])
  foreach bit 0 1 2 3 4 5 6 7
    let dsample = v(dout$bit)[iq-1] + fq*(v(dout$bit)[iq] - v(dout$bit)[iq-1])
    let esample = v(exp$bit)[iq-1] + fq*(v(exp$bit)[iq] - v(exp$bit)[iq-1])
    let garbled = (abs(esample - 0.5) lt 0.4) + (abs(esample - 0.5) gt 0.6)
    if garbled > 0
      echo "error: read $&k: v(exp$bit) = $&esample is not a bit"
      quit 1
    end
    if esample > 0.5
      if dsample > high
        let bits = bits + 1
      end
    else
      if dsample < low
        let bits = bits + 1
      end
    end

* access: last rise of each expected '1' through 90 percent, from a's fall
    if $?timing
      if esample > 0.5
        if dsample < high
          echo "error: read $&k: dout$bit is not high at the sample"
          quit 1
        end
        let sig = v(dout$bit)
        let above = sig ge high
        let edge = above[1,nsamp-1] - above[0,nsamp-2]
        let crossing = tbefore + (tafter - tbefore)*(high - sig[0,nsamp-2])/(sig[1,nsamp-1] - sig[0,nsamp-2] + (1 - abs(edge))*1e30)
        let inside = (edge gt 0)*(crossing ge tfall)*(crossing le tsample)
        let tbit = vecmax(crossing*inside - (1 - inside)*1e30)
        if tbit < tfall
          echo "error: read $&k: dout$bit does not rise after A falls"
          quit 1
        end
        if tbit - tfall > t_dout
          let t_dout = tbit - tfall
        end
        let timed = timed + 1
      end
    end
  end

  let wstart = trise
  let k = k + 1
end

* charge into bit lines and sense nodes: in through the ports while sensing,
* out through them when the clamps close, so one pass of |i| is the read's charge
let iports = abs(i(vblp0)) + abs(i(vblp1)) + abs(i(vblp2)) + abs(i(vblp3)) + abs(i(vblp4)) + abs(i(vblp5)) + abs(i(vblp6)) + abs(i(vblp7)) + abs(i(vblp8)) + abs(i(vblp9)) + abs(i(vblp10)) + abs(i(vblp11)) + abs(i(vblp12)) + abs(i(vblp13)) + abs(i(vblp14)) + abs(i(vblp15))
let qports = integ(iports)
let iq = floor(mean(time lt tfirst)*nsamp + 0.5)
let fq = (tfirst - time[iq-1])/(time[iq] - time[iq-1])
let qstart = qports[iq-1] + fq*(qports[iq] - qports[iq-1])
let iq = floor(mean(time lt wstart)*nsamp + 0.5)
let fq = (wstart - time[iq-1])/(time[iq] - time[iq-1])
let qstop = qports[iq-1] + fq*(qports[iq] - qports[iq-1])
let q_read = (qstop - qstart)/$nreads*1e15

if $?timing
  if timed < 1
    echo "error: no output expected at '1' to time"
    quit 1
  end
end

let gap_bc_a_ns = gap_bc_a*1e9
let gap_latch_bc_ns = gap_latch*1e9
let gap_settle_ns = gap_settle*1e9
echo "bits_ok = $&bits"
echo "gap_bc_a_ns = $&gap_bc_a_ns"
echo "gap_latch_bc_ns = $&gap_latch_bc_ns"
echo "gap_settle_ns = $&gap_settle_ns"
echo "address_moves = $&moves"
echo "q_bitline_fc = $&q_read"
if $?timing
  let t_dout_ns = t_dout*1e9
  echo "t_dout_ns = $&t_dout_ns"
end
