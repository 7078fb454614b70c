.PHONY: ctrl_flow ctrl_netlist

# CONTROLLER FLOW
# The kit's ORFS flow on rtl/sram_cal_ctrl.sv under build/ctrl_flow, with the four flow figures.
ctrl_flow:
	PYTHONPATH=python $(PYTHON) scripts/ctrl_flow.py

# The committed routed netlist is the flow's 6_final.v; the controller's SPICE is typed out from it.
ctrl_netlist:
	PYTHONPATH=python $(PYTHON) scripts/ctrl_flow.py --netlist flow/sram_cal_ctrl/sram_cal_ctrl_routed.v
