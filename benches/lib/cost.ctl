* simulation cost of this run
* schedstat holds the cpu time of this process in ns
set sched = ( `cat /proc/$$/schedstat` )
let cpu_s = $sched[1]/1e9
let timepoints = length(time)
echo "cpu_s = $&cpu_s"
echo "timepoints = $&timepoints"
rusage traniter accept rejected
