# ----------------------------------------------------------------------------
# jobs.sh  decks of a command bench, run beside each other while cores are idle
# ----------------------------------------------------------------------------
# Sourced by the command benches that run decks at once. A command goes
# beside the others only while fewer simulators (ngspice, vvp) run on the
# machine than it has cores, so a bench fills idle cores, as under the two
# jobs of a fault's run, and leaves the cores to the jobs of a whole sign-off
# run, where it runs its commands one after another. Each deck is a process
# of its own, so the order changes no figure.
#
#   beside NAME COMMAND...  runs COMMAND in the background while a core is
#                           idle, and to its end otherwise
#   joined [NAME...]        waits for those commands, or for every one, and
#                           fails where any of them failed
#   spice NAME              runs the deck $dir/NAME.sp in ngspice on one
#                           thread into $dir/NAME.log, and calls the bench's
#                           fail where ngspice stopped or reported an error

# BENCH_CORES, where set, stands for the count of cores.
cores=${BENCH_CORES:-$(getconf _NPROCESSORS_ONLN)}

idle_core() {
  [ "$(pgrep -c -x 'ngspice|vvp' || true)" -lt "$cores" ]
}

jobs_running=""
jobs_failed=""

beside() {
  job_name=$1
  shift
  if idle_core; then
    "$@" &
    jobs_running="$jobs_running $!:$job_name"
  elif ! "$@"; then
    jobs_failed="$jobs_failed $job_name"
  fi
}

joined() {
  remaining=""
  for job in $jobs_running; do
    case " $* " in
      "  " | *" ${job#*:} "*) wait "${job%%:*}" || jobs_failed="$jobs_failed ${job#*:}" ;;
      *) remaining="$remaining $job" ;;
    esac
  done
  jobs_running=$remaining
  for job_name in $jobs_failed; do
    case " $* " in
      "  " | *" $job_name "*) return 1 ;;
    esac
  done
}

# signoff's .spiceinit, found through SPICE_USERINIT_DIR, sets one thread and
# the HSPICE compatibility that the kit's mismatch needs. A .spiceinit in a
# run folder would take its place, so none is written.
spice() {
  ( cd "$dir" && OMP_NUM_THREADS=1 ngspice -b "$1.sp" > "$1.log" 2>&1 ) || fail "ngspice stopped on $1.sp, see $dir/$1.log"
  if grep -Eqi '^ *(error|fatal)|timestep too small|singular matrix|simulation\(s\) aborted' "$dir/$1.log"; then
    fail "ngspice reported an error in $1.sp, see $dir/$1.log"
  fi
}
