#!/bin/sh
# Crossed corners of ikamix (`make crossed`): each bench once at each crossing of
# crossed/crossed.toml, by `signoff sim` (one run at a time, no mismatch samples), and one line
# a case: corner, bench, its figures, and signoff's verdict on every row it judged there (met,
# or missed with the rows' names).  Logs: build/crossed/CORNER.BENCH.log.
# Usage: crossed/run.sh [BENCH ...]   (default: lna startup dc rx; rx is the long one)
CONFIG=crossed/crossed.toml
BENCHES=${*:-lna startup dc rx}
# corner and its temperature (startup's rows set 0 and 70 C themselves: --at holds the case's)
CASES="fast_1v71_70c:70 slow_1v89_0c:0
rcbcs_hwcs_1v71_0c:0 rcbcs_hwcs_1v71_70c:70 rcbcs_hwcs_1v89_0c:0 rcbcs_hwcs_1v89_70c:70
rcwcs_hbcs_1v71_0c:0 rcwcs_hbcs_1v71_70c:70 rcwcs_hbcs_1v89_0c:0 rcwcs_hbcs_1v89_70c:70"
# the figures printed for each bench (each bench prints more; the log keeps them all)
figs() {
  case $1 in
    lna) echo "s11_max_db nf_max_db flat_db mu_min mu_min_150 gain_db ic_lna1_ma ic_lna2_ma" ;;
    startup) echo "t_start_us t_ramp_us ic_lna1_ma ic_lna2_ma ic_mix_ma ic_buf_ma" ;;
    dc) echo "vce_max_v ic_lna1_ma ic_lna2_ma ic_mix_ma ic_buf_ma i_shdn_ua p_mw" ;;
    rx) echo "cg_db ic_lna1_ma ic_lna2_ma ic_mix_ma ic_buf_ma i_q_ma" ;;
  esac
}
# rows held at named corners only (not at these crossings): power at typical, nf_method at tt
ONLY_AT='power|nf_method'
mkdir -p build/crossed
bad=0
for b in $BENCHES; do
  for ct in $CASES; do
    c=${ct%:*}; t=${ct#*:}
    log=build/crossed/$c.$b.log
    signoff sim $CONFIG $b --corner $c --samples 0 --at temp=$t -j 2 \
      --out build/crossed/$c.$b >$log 2>&1
    line=$(grep "^$b $c" $log | tail -n 1)
    if [ -z "$line" ]; then
      printf '%-20s %-8s no figures (run failed: %s)\n' $c $b $log; bad=1; continue
    fi
    shown=""
    for f in $(figs $b); do
      v=$(echo "$line" | tr ',' '\n' | sed -n "s/^.*[ :]$f=\([^ ]*\).*$/\1/p" | head -n 1)
      shown="$shown $f=${v:-?}"
    done
    # --corner puts every row at this crossing, also those that the configuration holds at fewer
    # corners (power: at typical only, by the specification): their misses are printed apart
    missed=$(sed -n 's/^row \([^,]*\), missed.*/\1/p' $log | grep -v -x -E "$ONLY_AT" | tr '\n' ' ')
    apart=$(sed -n 's/^row \([^,]*\), missed.*/\1/p' $log | grep -x -E "$ONLY_AT" | tr '\n' ' ')
    nmet=$(grep -c '^row .*, met' $log)
    if [ -n "$missed" ]; then
      verdict="MISSED: $missed"; bad=1
    elif [ "$nmet" -gt 0 ]; then
      verdict="met ($nmet rows)"
    else
      verdict="no row judged"; bad=1
    fi
    [ -n "$apart" ] && verdict="$verdict; over, where not required: $apart"
    printf '%-20s %-8s%s  %s\n' $c $b "$shown" "$verdict"
  done
done
exit $bad
