Channel and crosstalk step responses
.param ui=1n
.param grid={ui/32}
.param launch=1n
.param tstop=48n
.csparam ui={ui}
.csparam grid={grid}
.csparam launch={launch}
.csparam tstop={tstop}
.csparam vdd_level={vdd}
.include $ROOT/bench/channel.spice
.include $ROOT/bench/memory.spice

* line termination
vtt vtt 0 {vdd/2}

* memory step from mid level to a one, near end into 50 ohm
vmem_step mem_step 0 pwl(0 {vdd/2} {launch-25p} {vdd/2} {launch+25p} {vdd})
xmemory mem_far mem_step vtt mem_driver
xchannel mem_near mem_far channel
rmem_near mem_near vtt 50

* memory driver into a short, for its Norton current
vmem_high mem_high 0 {vdd}
xmemory_short short mem_high vtt mem_driver
vshort short vtt 0

* local current step of 1 mA into the near end, idle memory at the far end
ilocal vtt local_near pwl(0 0 {launch-5p} 0 {launch+5p} 1m)
vmem_idle mem_idle 0 {vdd/2}
xmemory_idle local_far mem_idle vtt mem_driver
xchannel_local local_near local_far channel
rlocal_near local_near vtt 50

* neighbour step into a victim pad held at vtt
vnext_step next_step 0 pwl(0 {vdd/2} {launch-25p} {vdd/2} {launch+25p} {vdd})
xnext victim next_step vtt next_source
vvictim victim vtt 0

.tran {grid} {tstop} 0 5p

.control
run

* Norton current of the memory driver, peak
meas tran mem_short avg i(vshort) from=10n to=20n > /dev/null
let mem_norton = abs(mem_short)*1e3
echo "mem_norton_ma = $&mem_norton"

* responses on the 1/32 UI grid from the launch
let memory = v(mem_near) - v(vtt)
let local = (v(local_near) - v(vtt))/(25*1m)
let next = i(vvictim)
linearize memory local next
let first = floor(launch/grid + 0.5)
let count = length(memory) - first
let grid_ps = grid*1e12
echo "channel_grid_ps = $&grid_ps"
echo "channel_points = $&count"
let index = 0
while index < count
  let value = memory[first + index]
  echo "channel_step_$&index = $&value"
  let index = index + 1
end

* near-end step over 24 UI, in units of 25 ohm times the current
let count = 24*32
echo "near_end_points = $&count"
let index = 0
while index < count
  let value = local[first + index]
  echo "near_end_step_$&index = $&value"
  let index = index + 1
end

* neighbour Norton current over 4 UI
let count = 4*32
echo "next_points = $&count"
let index = 0
while index < count
  let value = next[first + index]
  echo "next_step_$&index = $&value"
  let index = index + 1
end
.endc
.end
