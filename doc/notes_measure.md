# Notes on the measurement package

| Failure | Cause | Fix |
|---|---|---|
| A run that stops exactly at the end of the no-load window was rejected as too short. | Time is a rounded floating-point number, and `wrdata` keeps nine digits of it, so the last sample can read just short of the window end. | A window counts as covered within one part in 10^8 of its end time. |
| The package was sometimes missing from the interpreter. | An editable install points at a single checkout, and installing from another checkout replaces it. | The tests put `python/` on the path themselves (pytest's `pythonpath` and `PYTHONPATH` for the command-line tests). The sign-off run still needs `pip install -e .` from the checkout under test. |
