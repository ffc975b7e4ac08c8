# Datasheet generator

`make datasheet` runs meas/datasheet.py, which writes doc/datasheet/datasheet.md and its plots from a finished sign-off folder:

    make datasheet SIGNOFF_DIR=build/signoff/tidmul LABEL="CI run of <commit>" EXTRA=build/runs/area

SIGNOFF_DIR defaults to build/signoff/tidmul. LABEL names the run on the page, and without it the page names the folder and its date. EXTRA lists `signoff sim` folders that hold a run of the `cmult_area` bench, which no row uses, so `signoff run` never runs it. Without EXTRA the area reads "not run".

## What it reads

| Input | Used for |
|---|---|
| spec/values.csv, spec/table.md | results per row and corner, and whether each came from the schematic or the extracted core |
| report.json | the verdict (absent in a `signoff sim` folder, which the page then says) |
| spec/filter, cmult_ac, wake, thd run folders | step, Zin, wake-up and THD plots |
| benches/model_filter.sp and build/models/tidmul.osdi | the filter model's figures and its Bode plot |
| signoff/tidmul.limits.toml, signoff/pending | limits, corners and the open rows |
| circuits/tidmul.sp | the pin tables are checked against the top cell's ports |

The model deck prints only figures, so the generator runs a copy of it in build/datasheet with one `wrdata` line added after the gain sweep. A deck that no longer has its `let gain =` or `pre_osdi` line stops the generator.

A missing or garbled values.csv, table.md, report.json or waveform table stops the generator with a message. A row with no value at a corner reads "no figure", and a corner outside a row's own list reads "not specified". A plot with no data is deleted from doc/datasheet and the page says why.

The offset is taken from the sign-off folder's wake_offset runs, one line a sample with the output at zero input and the step gain, and a run that stopped reads "no figure". The page names the largest output and says on how many samples it leaves the ±100 mV full scale. The `offset` bench's DC points are not used, because their Newton starts at the nominal working point, which is not where a mismatch sample goes from power-down.

## Trial runs

On 2026-12-24 we ran:

    signoff sim signoff/tidmul.toml filter cmult_ac --corner tt -j 2 --samples 0 --out build/runs/ds
    signoff sim signoff/tidmul.toml filter cmult_ac --corner tt,ff_1v32_70c -j 2 --samples 0 --out build/runs/ds2
    signoff sim signoff/tidmul.toml offset cmult_area --corner tt -j 2 --samples 0 --out build/runs/ds_extra

| Run | Figures | Run time |
|---|---|---|
| filter, tt | gain 5.047, fc 102.3 Hz | 41 s |
| filter, ff_1v32_70c | gain 5.13, fc 674 Hz | |
| cmult_ac, tt | Ceq at 10 Hz 197.7 pF, phase lag 83.17° | 18 s |
| cmult_ac, ff_1v32_70c | Ceq at 10 Hz 36.36 pF, phase lag 74.5° | |
| cmult_area | 43462 µm² of cap_cmim against 133333 µm² for one plain 200 pF (32.6 %) | 0 s |
| offset, tt | 18529 µV, not valid | 116 s |

The offset deck's operating point at tt failed gmin and source stepping and was reached only through the transient fallback. It landed on the dead state (output common mode 0.057 V, gain 0.078), so its offset is not a figure of the filter. This is the whole-circuit operating point problem that the sign-off already lists, and the offset from mismatch samples waits on it. The generator flags such runs and never reports them as the offset.

The page and plots from these runs were checked by eye and not committed. The integrator generates them from the final sign-off run.
