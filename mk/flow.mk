# grucap_ctrl: the stock OpenROAD flow and the transistor deck of its deepest path

.PHONY: flow logic_path

# flow, slack, power and area, and the routed netlist in the logic bench
flow:
	SIGNOFF_DIR=build/flow $(PYTHON) benches/flow.py

# benches/logic_path.sp from the slow-corner timing of the last make flow
logic_path:
	@test -s build/flow/sta_slow.rpt || { echo "logic_path: run make flow first"; exit 1; }
	$(PYTHON) benches/logic_path_deck.py build/flow/sta_slow.rpt
