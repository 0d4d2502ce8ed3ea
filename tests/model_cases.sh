#!/bin/sh
# ============================================================================
# model_cases.sh              stage model driver on good and garbled files
# ============================================================================
# A garbled case passes only when vvp stops with that case's own message, and
# the good cases run first, so a driver that cannot run at all fails here.

VVP_FILE=$1
CASES=tests/cases
WORK=build/model/cases
failures=0

if [ ! -f "$VVP_FILE" ]; then
    echo "FAIL model_cases: no driver '$VVP_FILE'"
    exit 1
fi
mkdir -p $WORK

pass() { printf 'PASS %-22s %s\n' "$1" "$2"; }
fail() { printf 'FAIL %-22s %s\n' "$1" "$2"; failures=$((failures + 1)); }

# ---------------------------------------------------------------- good cases
# Ideal parameters: six lines, ranges 1 1 1 0 0 1 by the one-period GAIN
# latency, each vout exactly 16 or 4 times vin.
out=$WORK/ideal.out
rm -f $out
if vvp -N "$VVP_FILE" +params=$CASES/model_ideal.params \
        +stimulus=$CASES/model_stimulus.txt +output=$out > $WORK/ideal.log 2>&1 \
   && [ -f $out ] \
   && awk 'BEGIN { ok = 1 }
           { ranges = ranges $2
             if (NF != 4 || $1 != NR - 1 || $4 != ($2 ? 16 : 4) * $3) ok = 0 }
           END { exit !(ok && NR == 6 && ranges == "111001") }' $out; then
    pass driver_ideal "6 periods, ranges 111001, vout = 16 vin or 4 vin"
else
    fail driver_ideal "see $WORK/ideal.log and $out"
fi

# Noise: the same seed gives the same record in two separate runs, another
# seed another record.
for name in seed5_a seed5_b seed6; do
    seed=5
    [ $name = seed6 ] && seed=6
    vvp -N "$VVP_FILE" +params=$CASES/model_noise.params \
        +stimulus=$CASES/model_stimulus.txt +output=$WORK/$name.out \
        +noise=1 +seed=$seed > $WORK/$name.log 2>&1 || rm -f $WORK/$name.out
done
if [ -s $WORK/seed5_a.out ] && cmp -s $WORK/seed5_a.out $WORK/seed5_b.out \
   && [ -s $WORK/seed6.out ] && ! cmp -s $WORK/seed5_a.out $WORK/seed6.out; then
    pass driver_noise_seed "seed 5 twice gives one record, seed 6 another"
else
    fail driver_noise_seed "see $WORK/seed5_a.log, seed5_b.log, seed6.log"
fi

# ---------------------------------------------------------------- garbled cases
# expect_failure NAME MESSAGE PLUSARGS...
expect_failure() {
    name=$1
    message=$2
    shift 2
    log=$WORK/$name.log
    if vvp -N "$VVP_FILE" "$@" +output=$WORK/$name.out > $log 2>&1; then
        fail $name "accepted (exit 0), see $log"
    elif ! grep -q "FATAL" $log || ! grep -qF "$message" $log; then
        fail $name "stopped without \"$message\", see $log"
    else
        pass $name "rejected: $message"
    fi
}

STIM=+stimulus=$CASES/model_stimulus.txt
IDEAL=+params=$CASES/model_ideal.params

expect_failure model_missing_name    "missing name 'noise_x4_v'" +params=$CASES/model_missing_name.params $STIM
expect_failure model_bad_value       "value of 'beta_x4' is not a number" +params=$CASES/model_bad_value.params $STIM
expect_failure model_duplicate_name  "'v_linear' given again" +params=$CASES/model_duplicate_name.params $STIM
expect_failure model_unknown_name    "unknown name 'crossover_x4'" +params=$CASES/model_unknown_name.params $STIM
expect_failure model_trailing_text   "expected 'name value'" +params=$CASES/model_trailing_text.params $STIM
expect_failure model_beta_above_one  "beta must be in (0, 1]" +params=$CASES/model_beta_above_one.params $STIM
expect_failure model_negative_noise  "noise must be >= 0" +params=$CASES/model_negative_noise.params $STIM
expect_failure model_zero_crossover  "crossover must be > 0" +params=$CASES/model_zero_crossover.params $STIM
expect_failure model_zero_ratio      "ratio must be > 0" +params=$CASES/model_zero_ratio.params $STIM
expect_failure model_zero_v_linear   "v_linear must be > 0" +params=$CASES/model_zero_v_linear.params $STIM
expect_failure model_no_params_file  "cannot open parameter file" +params=$CASES/model_absent.params $STIM
expect_failure stimulus_bad_gain     "gain must be 0 or 1" $IDEAL +stimulus=$CASES/model_stimulus_bad_gain.txt
expect_failure stimulus_bad_vin      "vin is not a number" $IDEAL +stimulus=$CASES/model_stimulus_bad_vin.txt
expect_failure stimulus_blank_line   "expected 'gain vin'" $IDEAL +stimulus=$CASES/model_stimulus_blank_line.txt
expect_failure stimulus_one_field    "expected 'gain vin'" $IDEAL +stimulus=$CASES/model_stimulus_one_field.txt
expect_failure stimulus_short        "holds 6 stimulus lines, +periods=7" $IDEAL $STIM +periods=7
expect_failure stimulus_no_file      "cannot open stimulus file" $IDEAL +stimulus=$CASES/model_absent.txt

if [ $failures -ne 0 ]; then
    echo "FAIL model_cases: $failures cases"
    exit 1
fi
echo "PASS model_cases: all cases"
