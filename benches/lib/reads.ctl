let vsup = v(vcc)[0]
let half = vsup/2
let high = 0.9*vsup
let low = 0.1*vsup
let vcgv = v(vcgsrc)[0]
let cghigh = 0.9*vcgv
let bits = 0
let gap_bc_a = 1
let gap_latch = 1
let gap_settle = 1
let moves = 0
let t_dout = 0
let unsettled = 0
let missing = 0
let k = 1
let prevrow = -1
let prevcol = -1
let tstart = 0

repeat $nreads

* phase edges of read k
  meas tran tfall when v(xdut.a)=$&half fall=$&k
  meas tran trise when v(xdut.a)=$&half rise=$&k
  meas tran tbfall when v(xdut.b)=$&half fall=$&k
  meas tran tcfall when v(xdut.c)=$&half fall=$&k
  meas tran tbrise when v(xdut.b)=$&half rise=$&k
  meas tran tcrise when v(xdut.c)=$&half rise=$&k
  meas tran tclose when v(xdut.xpath.len)=$&half fall=$&k

  let tlast = tbfall
  if tcfall > tbfall
    let tlast = tcfall
  end
  if tfall - tlast < gap_bc_a
    let gap_bc_a = tfall - tlast
  end
  let tfirst = tbrise
  if tcrise < tbrise
    let tfirst = tcrise
  end
  if tfirst - tclose < gap_latch
    let gap_latch = tfirst - tclose
  end

* word line, control gate and column select of this read
  meas tran rowsample find v(rowinfo) at=$&tfall
  meas tran colsample find v(colinfo) at=$&tfall
  let row = floor(rowsample + 0.5)
  let col = floor(colsample + 0.5)
  set rowname = "$&row"
  let tready = tstart
  if row ne prevrow
    meas tran wlend find v(wl$rowname) at=$&trise
    meas tran cgend find v(cg$rowname) at=$&trise
    if wlend < high
      let unsettled = unsettled + 1
    else
      meas tran twl when v(wl$rowname)=$&high rise=1 td=$&tstart
      if twl > tready
        let tready = twl
      end
    end
    if cgend < cghigh
      let unsettled = unsettled + 1
    else
      meas tran tcg when v(cg$rowname)=$&cghigh rise=1 td=$&tstart
      if tcg > tready
        let tready = tcg
      end
    end
  end
  if col ne prevcol
    meas tran selend find v(xdut.xpath.csel) at=$&trise
    if col > 0.5
      if selend < high
        let unsettled = unsettled + 1
      else
        meas tran tsel when v(xdut.xpath.csel)=$&high rise=1 td=$&tstart
        if tsel > tready
          let tready = tsel
        end
      end
    else
      if selend > low
        let unsettled = unsettled + 1
      else
        meas tran tsel when v(xdut.xpath.csel)=$&low fall=1 td=$&tstart
        if tsel > tready
          let tready = tsel
        end
      end
    end
  end
  if tfall - tready < gap_settle
    let gap_settle = tfall - tready
  end
  let prevrow = row
  let prevcol = col

* sequencer outputs must hold while A is low
  foreach line cs ms pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3
    meas tran before find v(xdut.$line) at=$&tfall
    meas tran after find v(xdut.$line) at=$&trise
    if abs(after - before) > half
      let moves = moves + 1
    end
  end

* data, sampled 5 ns after the latch closes
  let tsample = trise + 5e-9
  foreach bit 0 1 2 3 4 5 6 7
    meas tran dsample find v(dout$bit) at=$&tsample
    meas tran esample find v(exp$bit) at=$&tsample
    if esample > 0.5
      if dsample > high
        let bits = bits + 1
      end
    else
      if dsample < low
        let bits = bits + 1
      end
    end
    if $?timing
      if dsample > high
        meas tran tbit when v(dout$bit)=$&high rise=1 td=$&tfall
        if tbit - tfall > t_dout
          let t_dout = tbit - tfall
        end
      else
        let missing = missing + 1
      end
    end
  end

  let tstart = trise
  let k = k + 1
end

* charge into bit lines and sense nodes: in through the ports while sensing,
* out through them when the clamps close, so one pass of |i| is the read's charge
let iports = abs(i(vblp0)) + abs(i(vblp1)) + abs(i(vblp2)) + abs(i(vblp3)) + abs(i(vblp4)) + abs(i(vblp5)) + abs(i(vblp6)) + abs(i(vblp7)) + abs(i(vblp8)) + abs(i(vblp9)) + abs(i(vblp10)) + abs(i(vblp11)) + abs(i(vblp12)) + abs(i(vblp13)) + abs(i(vblp14)) + abs(i(vblp15))
meas tran tfirstfall when v(xdut.a)=$&half fall=1
meas tran qports integ iports from=$&tfirstfall to=$&tstart
let q_read = qports/$nreads*1e15

let gap_bc_a_ns = gap_bc_a*1e9
let gap_latch_bc_ns = gap_latch*1e9
let gap_settle_ns = gap_settle*1e9
echo "bits_ok = $&bits"
echo "gap_bc_a_ns = $&gap_bc_a_ns"
echo "gap_latch_bc_ns = $&gap_latch_bc_ns"
if unsettled > 0
  echo "settling: $&unsettled lines never reached 90 percent within their read"
else
  echo "gap_settle_ns = $&gap_settle_ns"
end
echo "address_moves = $&moves"
echo "q_bitline_fc = $&q_read"
if $?timing
  if missing > 0
    echo "access: $&missing outputs never reached 90 percent"
  else
    let t_dout_ns = t_dout*1e9
    echo "t_dout_ns = $&t_dout_ns"
  end
end
