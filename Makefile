PYTHON ?= python3
CORNER ?= tt
RUN ?= build/run

# the run whose figures the tables and plots take, and its name in them
SIGNOFF_RUN ?= build/signoff/pll
RUN_NAME ?= the last make signoff

.PHONY: tables plots test logic logic-bench reset model model-noise case-params lock lock-full blocks dco fine-bank bias cml_buf cml_div tspc_div tspc-chain bbpd balance crossings headroom junctions power flow phases dco-bench signoff clean

test:
	$(PYTHON) -m pytest -q tests

logic:
	bash tb/loop_filter/run.sh $(RUN)/logic loop_filter
	bash tb/loop_filter/run.sh $(RUN)/logic lock_logic

logic-bench:
	$(PYTHON) benches/logic/logic_bench.py --dir $(RUN)/logic_bench

reset:
	$(PYTHON) benches/reset/reset_bench.py --dir $(RUN)/reset

model:
	signoff sim signoff/pll.toml model --corner $(CORNER)

# the model with every noise input halved and doubled, on the parameters of
# the last signoff run's model bench at tt and ss
NOISE_PARAMS ?= $(wildcard build/signoff/pll/spec/model/tt_wire_scale_*/params_tt.json build/signoff/pll/spec/model/ss_wire_scale_*/params_ss.json)

model-noise:
	@test -n "$(NOISE_PARAMS)" || { echo "no model bench parameters: run make signoff first, or give NOISE_PARAMS" >&2; exit 1; }
	$(PYTHON) benches/model/noise_scale.py $(NOISE_PARAMS) --out $(RUN)/model_noise/figures.json

# the logic bench's parameter files, from a model bench run of the present
# blocks at every corner (wire scale 1); commit them with the checkout that ran
case-params:
	signoff sim signoff/pll.toml model
	$(PYTHON) benches/model/case_params.py build/signoff/pll.sim.model/spec/model

lock:
	signoff sim signoff/pll.toml lock --corner $(CORNER)

# the whole settling on transistors, about an hour of one core a corner
lock-full:
	signoff sim signoff/pll.toml lock_full --corner $(CORNER)

blocks: dco bias cml_buf cml_div tspc_div bbpd

dco:
	$(PYTHON) benches/dco/sweep.py --run-dir $(RUN)/dco --corner $(CORNER)

fine-bank:
	$(PYTHON) benches/dco/fine_bank.py --run-dir $(RUN)/fine_bank --corner $(CORNER) --temp -40 --temp 125

bias:
	$(PYTHON) benches/bias/run_bias.py $(RUN)/bias

cml_buf:
	$(PYTHON) benches/cml_buf/run_cml_buf.py $(RUN)/cml_buf

cml_div:
	$(PYTHON) benches/cml_div/phases_bench.py --run $(RUN)/cml_div --corner $(CORNER)

tspc_div:
	bash benches/tspc_div/sweep.sh $(RUN)/tspc_div

tspc-chain:
	$(PYTHON) benches/tspc_div/chain.py --run $(RUN)/tspc_chain --corner ss --temp -40 --cut 0 0.2 0.3 0.4 0.5

bbpd:
	$(PYTHON) benches/bbpd/bbpd_bench.py --run $(RUN)/bbpd --corner $(CORNER)

crossings:
	$(PYTHON) benches/crossings/crossings.py --run $(RUN)/crossings

headroom:
	$(PYTHON) benches/cml_div/headroom.py --run $(RUN)/headroom

balance:
	$(PYTHON) benches/cml_div/balance.py --run $(RUN)/balance

junctions:
	$(PYTHON) benches/junctions/junctions.py --run $(RUN)/junctions

power:
	signoff sim signoff/pll.toml power --corner tt

flow:
	signoff sim signoff/pll.toml flow

phases:
	signoff sim signoff/pll.toml phases --corner $(CORNER)

dco-bench:
	signoff sim signoff/pll.toml dco --corner $(CORNER)

signoff:
	signoff run signoff/pll.toml

# the datasheet's and the README's tables from a whole signoff run
tables:
	$(PYTHON) benches/report/spec_table.py --run $(SIGNOFF_RUN) --name "$(RUN_NAME)" --rst doc/spec_table.rst --faults-rst doc/faults_table.rst --tables doc/tables --readme README.md

# the committed plots from a whole signoff run (the layout from the flow's kept result)
plots:
	for corner in tt ss ff; do $(PYTHON) benches/model/plot.py $(SIGNOFF_RUN)/spec/model/$${corner}_wire_scale_1/params_$$corner.json doc/plots/tuning_$$corner.png || exit 1; done
	$(PYTHON) benches/lock/plot.py $(SIGNOFF_RUN)/spec/lock/tt/cycles.csv doc/plots/lock_tt.png --title "settling run, model and transistor check, tt"
	$(PYTHON) benches/noise/plot.py $(SIGNOFF_RUN)/spec/model/ss_wire_scale_1/noise_spectra_ss.json doc/plots/phase_noise_ss.png
	$(PYTHON) benches/flow/plot_layout.py

clean:
	rm -rf build
