# Top bench spacing run at the predicted codes at tt, at its own settings and fine (5 ps step, reltol 1e-4, no bypass)
.PHONY: top-accuracy

ACCURACY_RUN := $(BUILD)/signoff/mudsit.sim.top/spec/top/tt_1v80_27c/command.log

# signoff sim judges the full top rows, which this mode does not print, so its verdict is ignored
# and the bench's own lines are read from the run's log.
top-accuracy: rtl
	TOP_ACCURACY=1 signoff sim signoff/mudsit.toml top --corner tt_1v80_27c > $(BUILD)/top_accuracy.log 2>&1 || true
	cat $(ACCURACY_RUN)
	awk -F ' = ' '/^accuracy_difference_ps/ { found = 1; d = $$2 + 0 } END { if (!found || d > 0.5 || d < -0.5) { print "top-accuracy: the two runs disagree by more than 0.5 ps, or gave no result"; exit 1 } }' $(ACCURACY_RUN)
