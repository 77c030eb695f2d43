#!/usr/bin/env bash
# Runs a command that must fail, and whose error must match a pattern.
set -u
pattern=$1
shift
output=$("$@" 2>&1)
status=$?
if [ "$status" -eq 0 ]; then
  echo "expected a failure, got exit 0: $output"
  exit 1
fi
if ! grep -qE -- "$pattern" <<<"$output"; then
  echo "exit $status, but the message does not match '$pattern': $output"
  exit 1
fi
echo "failed as expected: $output"
