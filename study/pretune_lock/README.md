# Pretune loop on its own

`pretune_lock.sp` holds pretune, clockgen, C_u and one sr_cell, and locks two loops from 10 % above and 10 % below. It was the sign-off bench of the pretune cell until the lock bench of sr_tia (`benches/lock.sp`) measured both elements in the block, and it is kept to study the loop without the amplifier. doc/pretune.rst describes the deck and gives its results.

```
PDK_ROOT=/opt/pdk PYTHONPATH=. .venv/bin/python study/pretune_lock/run.py
```

The three corners run side by side, one ngspice thread each, and take about 8 minutes on a free machine. niltra.spice bounds a run by counts, not by time: ngspice's iteration limits and at most `spice.POINTS` points per analysis.
