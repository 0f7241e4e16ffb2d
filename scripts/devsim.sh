#!/usr/bin/env bash
# run a bench deck by hand: scripts/devsim.sh DECK RUNDIR [tt|ss|ff] [name=value ...]
exec python3 "$(dirname "$0")/devsim.py" "$@"
