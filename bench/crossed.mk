# Crossed corners, outside CI: each block's shortest bench once at each crossing
CROSSED_CORNERS := ss_1v98_m40c ff_1v60_85c ss_1v60_m40c_rclow ff_1v98_m40c_rchigh sf_1v60_m40c fs_1v60_85c
CROSSED_BENCHES := power th trim comp
CROSSED_LOGS := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),build/crossed/$(bench)_$(corner).log))

.PHONY: crossed
crossed: $(CROSSED_LOGS)
	grep -H -E '^[a-z_0-9]+ [a-z0-9_]+: [a-z_0-9]+=' $(CROSSED_LOGS) > build/crossed/summary.txt
	cat build/crossed/summary.txt

# A run that fails keeps its log under the .failed name, and make stops at it.
build/crossed/%.log: rtl layout
	mkdir -p $(@D)
	bench=$$(echo $* | cut -d_ -f1); corner=$$(echo $* | cut -d_ -f2-); \
	signoff sim bench/crossed.toml $$bench --corner $$corner --out build/crossed/run_$* > $@.failed 2>&1 && mv $@.failed $@
