#!/usr/bin/env bash
# Stand-in sign-off that cannot read its configuration

echo "signoff stand-in: $*"
echo "SIGNOFF ERROR gecas: the stand-in reads no configuration"
exit 2
