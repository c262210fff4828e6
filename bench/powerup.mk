# Bias power-up time at the four corners, outside CI
POWERUP_CORNERS := tt_1v80_27c ss_1v60_85c ss_1v60_m40c ff_1v98_m40c
POWERUP_LOGS := $(foreach corner,$(POWERUP_CORNERS),build/powerup/$(corner).log)

.PHONY: powerup
powerup: $(POWERUP_LOGS)
	grep -h -E '^powerup [a-z0-9_]+: ' $(POWERUP_LOGS) > build/powerup/summary.txt
	cat build/powerup/summary.txt

# A run that fails keeps its log under the .failed name, and make stops at it.
build/powerup/%.log: bench/powerup.sp bench/powerup_post.py bench/datasheet.toml | layout
	mkdir -p $(@D)
	signoff sim bench/datasheet.toml powerup --corner $* --out build/powerup/run_$* > $@.failed 2>&1 && mv $@.failed $@
