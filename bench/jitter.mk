# Delay buffer jitter estimate from .noise at the four corners, outside CI
JITTER_CORNERS := tt_1v80_27c ss_1v60_85c ss_1v60_m40c ff_1v98_m40c
JITTER_LOGS := $(foreach corner,$(JITTER_CORNERS),build/jitter/$(corner).log)

.PHONY: jitter
jitter: $(JITTER_LOGS)
	echo "Estimates from .noise at each stage's switching point, not a periodic noise analysis:" > build/jitter/summary.txt
	grep -h -E '^jitter [a-z0-9_]+: ' $(JITTER_LOGS) >> build/jitter/summary.txt
	cat build/jitter/summary.txt

# The estimate reads the buffer's own nodes, so it runs on the schematic array.
build/jitter/%.log: bench/jitter.sp bench/jitter_post.py bench/datasheet.toml
	mkdir -p $(@D)
	signoff sim bench/datasheet.toml jitter --corner $* --schematic --out build/jitter/run_$* > $@.failed 2>&1 && mv $@.failed $@
