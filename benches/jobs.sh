# ----------------------------------------------------------------------------
# jobs.sh  whether a bench may start one more simulator beside the others
# ----------------------------------------------------------------------------
# Sourced by the command benches that run decks at once. A deck goes beside
# the others only while fewer simulators (ngspice, vvp) run on the machine
# than it has cores, so a bench fills idle cores, as under the two jobs of a
# fault's run, and leaves the cores to the jobs of a whole sign-off run,
# where it runs its decks one after another. Each deck is a process of its
# own, so the order changes no figure.

# BENCH_CORES, where set, stands for the count of cores.
cores=${BENCH_CORES:-$(getconf _NPROCESSORS_ONLN)}

idle_core() {
  [ "$(pgrep -c -x 'ngspice|vvp' || true)" -lt "$cores" ]
}
