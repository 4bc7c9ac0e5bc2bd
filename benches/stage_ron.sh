#!/usr/bin/env bash
# On-resistance sweep of every switch at the three corners
exec "$(dirname "$0")/stage_run.sh" benches/stage_ron.sp tt_27C_1v80 ss_n40C_1v62 ff_85C_1v98
