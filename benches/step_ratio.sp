cinchclock step-ratio testbench

.include macro_fixture.spice

* window marker for the script: the number of the event whose window is open, 0 between windows
vwindow window 0 dc 0
rwindow window 0 1meg

.control
* Every window opens 50 ns after its event and closes, on a 5 ns grid, once the ring tap has
* crossed over seven times and clk_int has risen four times in it, which leaves the script at
* least two whole ring periods inside clk_int's edges. A window that is still short after 80 ns
* is closed anyway, and the script refuses it. The step stays at 20 ps, because at 50 ps the
* ratio over single ring periods at VDD scattered by up to 2.3% at fast.

* operating point by Newton, falling back to a 1 us transient from the sources
optran 1 1 1 1n 1u 0

save v(window) v(xdut.clk_int) v(xdut.xcore.p1) v(xdut.xcore.n1)

let supply = @vdd[dc]
let half = supply / 2
let middle = 0.6 * supply

* release PD with VCTRL at VDD, and let the ring run before the first event
stop when time > 2n
tran 20p 800n
alter vpd dc = 0
let mark = 32n
delete all
stop when time > $&mark
resume

* events: a PD pulse at VDD, then VCTRL to the middle, to 0.3 V, to the middle and to VDD
let event = 1
while event < 6
  alter vwindow dc = 0
  if event eq 1
    * hold PD high for 1 ns, well inside the park delay, so only the logic sees it
    alter vpd dc = $&supply
    let mark = mark + 1n
    delete all
    stop when time > $&mark
    resume
    alter vpd dc = 0
  end
  if event eq 2
    alter vctrl dc = $&middle
  end
  if event eq 3
    alter vctrl dc = 0.3
  end
  if event eq 4
    alter vctrl dc = $&middle
  end
  if event eq 5
    alter vctrl dc = $&supply
  end

  * open the window 50 ns after the event
  let mark = mark + 50n
  delete all
  stop when time > $&mark
  resume
  alter vwindow dc = $&event
  let start = mark

  * hold it until both clocks have given enough edges
  let piece = 0
  while piece < 16
    let mark = mark + 5n
    delete all
    stop when time > $&mark
    resume
    let crossings = 0
    let edges = 0
    meas tran crossings when v(xdut.xcore.p1)=v(xdut.xcore.n1) cross=7 td=$&start
    meas tran edges when v(xdut.clk_int)=$&half rise=4 td=$&start
    if crossings > 0 & edges > 0
      break
    end
    let piece = piece + 1
  end
  let event = event + 1
end

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(window) v(xdut.clk_int) v(xdut.xcore.p1) v(xdut.xcore.n1)
.endc

.end
