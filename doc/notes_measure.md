# Notes on the measurement package

| Failure | Cause | Fix |
|---|---|---|
| A run that stops exactly at the end of the no-load window was rejected as too short. | Time is a rounded floating-point number, and `wrdata` keeps nine digits of it, so the last sample can read just short of the window end. | A window counts as covered within one part in 10^8 of its end time. |
