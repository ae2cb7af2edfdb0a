# CI budget on two cores
#
# Input: one line a stage, "NAME WALL_MIN CPU_MIN", and -v cpus=N (the CPUs the run may use).
# With N CPUs a stage's serial part S and pooled CPU P follow from S + P = CPU and S + P/N = WALL;
# on two cores it takes S + P/2, never less than its wall time here. On one or two CPUs that is
# the wall time itself.
BEGIN {
    if (cpus !~ /^[0-9]+$/ || cpus < 1) { print "budget: cpus must be a whole number of at least 1" > "/dev/stderr"; bad = 1; exit 2 }
    if (limit == "") limit = 60
}

NF != 3 || $2 !~ /^[0-9.]+$/ || $3 !~ /^[0-9.]+$/ {
    print "budget: cannot read line " NR ": " $0 > "/dev/stderr"
    bad = 1
    exit 2
}

{
    two = $2
    if (cpus > 2) {
        two = $3 - ($3 - $2) * cpus / (2 * (cpus - 1))
        if (two < $2) two = $2
    }
    total += two
    printf "ci: stage %-8s on 2 cores %6.2f min\n", $1, two
}

END {
    if (bad) exit 2
    if (NR == 0) { print "budget: no stage was timed" > "/dev/stderr"; exit 2 }
    printf "ci: budget on 2 cores %.2f min of %d (%s)\n", total, limit, (total <= limit ? "within" : "OVER")
    exit (total <= limit ? 0 : 1)
}
