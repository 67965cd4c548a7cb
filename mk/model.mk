# The real-number model (model/, architecture section 7): compiled by Icarus, so that `make all`
# fails on a model that does not build. benches/model.py and the tests compile their own copies
# (model/run_model.py); `make model-ideal` runs the ideal model beside meas/loop.py.
.PHONY: model model-ideal
model: build/model/ambrez_model.vvp

build/model/ambrez_model.vvp: model/ambrez_model.sv model/ambrez_model_tb.sv
	@mkdir -p build/model
	iverilog -g2012 -Wall -s ambrez_model_tb -o $@ $^

model-ideal: model
	$(PYTHON) model/run_model.py build/model
