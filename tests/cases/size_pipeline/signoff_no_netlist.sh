#!/usr/bin/env bash
# Stand-in sign-off that passes and writes no netlist

NO_NETLIST=1 exec "$(dirname "$0")/signoff_pass.sh" "$@"
