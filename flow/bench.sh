#!/bin/sh
# Logic flow bench

work="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/orfs"
log="$SIGNOFF_DIR/flow.log"

# Run the stock flow
# Its own output goes to a log, because some of its lines look like figures.
echo "flow: running the stock flow into $work, log in $log"
if ! make -f flow/Makefile WORK="$work" finish > "$log" 2>&1; then
  echo "flow: the stock flow failed, see $log" >&2
  exit 1
fi

# Print the figures
echo "flow: reading the reports"
exec python3 flow/figures.py "$work"
