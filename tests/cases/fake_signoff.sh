# Stands in for signoff sim: prints FAKE_SIGNOFF_OUTPUT and exits with FAKE_SIGNOFF_CODE
printf '%b\n' "$FAKE_SIGNOFF_OUTPUT"
exit "${FAKE_SIGNOFF_CODE:-0}"
