# Stands in for the Python of the EXTBlock check: prints what FAKE_PYTHON_OUTPUT holds and exits
# with FAKE_PYTHON_STATUS
printf '%s' "$FAKE_PYTHON_OUTPUT"
exit "$FAKE_PYTHON_STATUS"
