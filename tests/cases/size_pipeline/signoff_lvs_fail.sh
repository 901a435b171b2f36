#!/usr/bin/env bash
# Stand-in sign-off that fails the LVS of gecas16__c2lat_1

LVS_FAIL=1 exec "$(dirname "$0")/signoff_pass.sh" "$@"
