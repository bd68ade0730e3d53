#!/bin/sh
# Stands in for the project's Python whatever the arguments: prints CLOSED_FAKE_OUTPUT and exits
# with CLOSED_FAKE_STATUS.
cat "$CLOSED_FAKE_OUTPUT"
if [ "$CLOSED_FAKE_STATUS" != 0 ]; then
    echo "model.closed drift: the drift simulation failed" >&2
fi
exit "$CLOSED_FAKE_STATUS"
