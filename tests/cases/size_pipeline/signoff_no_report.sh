#!/usr/bin/env bash
# Stand-in sign-off that passes and writes no report

echo "signoff stand-in: $*"
echo "SIGNOFF PARTIAL gecas (not signed off): 3 passed"
