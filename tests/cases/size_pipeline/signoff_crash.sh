#!/usr/bin/env bash
# Stand-in sign-off that dies on a signal

echo "signoff stand-in: $*"
kill -SEGV $$
