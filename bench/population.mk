# Seeded population at ss, -40 C, 1.6 V against the model bench's fitted bounds, outside CI
.PHONY: population
population: build/population/ss_1v60_m40c.log
	grep -v '^\s*$$' build/population/ss_1v60_m40c.log | grep -E '\|| = ' | tail -25

# A run that fails keeps its log under the .failed name, and make stops at it.
build/population/%.log: bench/population.py bench/model_draws.py bench/characterise.py bench/datasheet.toml | layout
	mkdir -p $(@D)
	signoff sim bench/datasheet.toml population --corner $* --out build/population/run_$* > $@.failed 2>&1 && mv $@.failed $@
