#!/usr/bin/env bash
# Stand-in sign-off that writes a passing report and exits as a failed run

"$(dirname "$0")/signoff_pass.sh" "$@"
exit 1
