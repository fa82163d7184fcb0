#!/usr/bin/env bash
# Runs signoff on every configuration in signoff/ and prints the pending list.
set -uo pipefail
cd "$(dirname "$0")/.."

mkdir -p build
status=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  echo "== signoff run $config"
  signoff run "$config" 2>&1 | tee "build/$(basename "$config" .toml).signoff.log"
  verdict=$(tail -n 1 "build/$(basename "$config" .toml).signoff.log")
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
    *) echo "signoff on $config ended: $verdict"; status=1 ;;
  esac
done

echo "== signoff/pending"
cat signoff/pending
exit $status
