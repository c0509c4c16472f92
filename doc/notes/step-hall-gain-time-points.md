# step: repeated time points in the Hall-gain record

## Seen
The first run of the step bench on the fast mode (`signoff sim signoff/coilsense.toml step --corner tt`, commit 318b175) failed after its Hall-gain transient with "time is not rising".

## Cause
The command bench writes its own .spiceinit, which did not set numdgt, so wrdata printed time with 9 significant digits. Steps under 10 ps near 1 ms then printed as equal times, which window_figures refuses.

## Fix
prepare() sets numdgt to 12, as signoff does for deck benches (10). The next run of the bench went through.
