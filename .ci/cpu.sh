# Sets cpu_now to the user and system seconds of every finished child of the
# shell that sources this file. `times` must run in that shell itself, since a
# subshell has no children of its own.
read_cpu() {
    times > "$cpu_file"
    cpu_now=$(awk 'NR == 2 {
            if (NF != 2 || $1 !~ /^[0-9]+m[0-9.]+s$/ || $2 !~ /^[0-9]+m[0-9.]+s$/) exit 1
            total = 0
            for (i = 1; i <= 2; i++) { split($i, part, "m"); sub("s$", "", part[2]); total += part[1] * 60 + part[2] }
            printf "%.1f\n", total }
        END { if (NR != 2) exit 1 }' "$cpu_file") || { echo "error: cannot read the output of times" >&2; return 1; }
}
