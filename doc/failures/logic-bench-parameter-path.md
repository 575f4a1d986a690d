# logic bench: the cocotb bench read a relative parameter path from the wrong folder

**Seen:** `MODEL_PARAMS=tests/cases/model/known.json python3 benches/logic.py` loaded the file in
the bench itself, and then the cocotb module failed on import with "No such file or directory". No
results file was written, and the bench stopped with an error (no figure).

**Cause:** the bench passed the absolute path to the simulation in the runner's extra_env, but
cocotb's runner lays the caller's environment over extra_env. The simulator's Python got the
relative path from the shell, and it runs in the cocotb build folder, not in the project's root.
The same runner also takes its own sys.path as the simulator's PYTHONPATH, so a PYTHONPATH in
extra_env is lost as well.

**Fix:** the bench writes the absolute path into its own environment before it calls the runner,
and puts the project's root and tests/logic on sys.path.
