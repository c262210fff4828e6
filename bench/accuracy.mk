# Top bench spacing run at tt, at its own settings and fine (5 ps step, reltol 1e-4, no bypass)
.PHONY: top-accuracy

ACCURACY_LOG := $(BUILD)/top_accuracy.log

# signoff sim judges the full top rows, which this mode does not print, so only the lines below count.
top-accuracy: rtl
	mkdir -p $(BUILD)
	TOP_ACCURACY=1 signoff sim signoff/mudsit.toml top --corner tt_1v80_27c > $(ACCURACY_LOG) 2>&1 || true
	grep -E "(search_|confirm_|corrected_|spacings_ps|fine_spacings_ps|cpu_s|spacing_error_ps|fine_spacing_error_ps|accuracy_difference_ps|largest_spacing_difference_ps)" $(ACCURACY_LOG)
	awk -F '= ' '/accuracy_difference_ps =/ { found = 1; d = $$NF + 0 } END { if (!found || d > 0.5 || d < -0.5) { print "top-accuracy: the settings and the fine run disagree by more than 0.5 ps, or no result"; exit 1 } }' $(ACCURACY_LOG)
