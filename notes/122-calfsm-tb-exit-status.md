# 122: the logic target passed with a failing calibration bench

Failed: `make test-logic` with a planted fault (Q_TOO_HIGH inverted in a copy of rtl/calfsm.sv):
calfsm_tb printed failures = 265 and vvp exited 1, but the target still succeeded.
Cause: the recipe piped vvp into grep (to drop the per-case lines), and a pipe's status is its
last command's.
Fix: the recipe sets `set -o pipefail` before the pipe.
Shown: the same planted fault now stops make with status 2; the clean design gives failures = 0.
