#!/bin/sh
# Crossed corners of ikamix
CONFIG=crossed/crossed.toml
# benches from the arguments, rx the long one
BENCHES=${*:-lna startup dc rx}
# corner and its temperature
CASES="fast_1v71_70c:70 slow_1v89_0c:0
rcbcs_hwcs_1v71_0c:0 rcbcs_hwcs_1v71_70c:70 rcbcs_hwcs_1v89_0c:0 rcbcs_hwcs_1v89_70c:70
rcwcs_hbcs_1v71_0c:0 rcwcs_hbcs_1v71_70c:70 rcwcs_hbcs_1v89_0c:0 rcwcs_hbcs_1v89_70c:70"
# figures shown for each bench
figs() {
  case $1 in
    lna) echo "s11_max_db nf_max_db flat_db mu_min mu_min_150 gain_db ic_lna1_ma ic_lna2_ma" ;;
    startup) echo "t_start_us t_ramp_us ic_lna1_ma ic_lna2_ma ic_mix_ma ic_buf_ma" ;;
    dc) echo "vce_max_v ic_lna1_ma ic_lna2_ma ic_mix_ma ic_buf_ma i_shdn_ua p_mw" ;;
    rx) echo "cg_db ic_lna1_ma ic_lna2_ma ic_mix_ma ic_buf_ma i_q_ma" ;;
  esac
}
# rows held at named corners only
ONLY_AT='power|nf_method'
mkdir -p build/crossed
bad=0
for b in $BENCHES; do
  for ct in $CASES; do
    c=${ct%:*}; t=${ct#*:}
    log=build/crossed/$c.$b.log
    echo "running $b at $c ($t C)" >&2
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
    # --corner also puts the rows held at fewer corners here, so print their misses apart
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
