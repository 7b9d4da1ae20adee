#!/usr/bin/env bash
# =============================================================================
# run_decks.sh  A characterisation's decks on GNU parallel, then characterise
# =============================================================================
# Usage, from the project root:
#   scripts/run_decks.sh [-j N] -- CHARACTERISE-OPTIONS
# ISOCSM names the binary (default build/release/isocsm). Only this host's
# cores are used; parallel's ssh logins are not tried here.
set -euo pipefail

isocsm=${ISOCSM:-build/release/isocsm}
jobs=$(nproc)
while [ $# -gt 0 ]; do
  case "$1" in
    -j) jobs=$2; shift 2 ;;
    --) shift; break ;;
    *) echo "run_decks.sh: unknown option $1" >&2; exit 2 ;;
  esac
done
command -v parallel >/dev/null || { echo "run_decks.sh: GNU parallel is not installed" >&2; exit 1; }

# Each listing holds the decks that the cached results now determine, so
# the next one holds the decks that depend on this one's results. A failed
# deck is kept in build/cache/failed, where the next listing takes the
# attempt that follows it, so a listing repeats only for a deck that failed
# outside ngspice.
max_listings=20
mkdir -p build
listed=build/decks.listed
: > "$listed"
for ((listing = 1; ; listing++)); do
  "$isocsm" decks "$@" > build/decks.list
  count=$(wc -l < build/decks.list)
  echo "listing $listing: $count decks" >&2
  [ "$count" -gt 0 ] || break
  if [ "$listing" -gt "$max_listings" ]; then
    echo "run_decks.sh: decks still listed after $max_listings listings" >&2
    exit 1
  fi
  cat build/decks.list >> "$listed"
  # a failing deck fails its table in the characterisation below, not here
  parallel --jobs "$jobs" --halt never "$isocsm" decks --run {} \
    < build/decks.list > build/decks.ran || true
done

"$isocsm" characterise "$@"
