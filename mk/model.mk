# ----------------------------------------------------------------------------
# model.mk  Verilog-A DCO of the phase-domain model
# ----------------------------------------------------------------------------

MODEL_OSDI := build/model/dco.osdi

.PHONY: model_osdi
all: $(MODEL_OSDI)

model_osdi: $(MODEL_OSDI)

$(MODEL_OSDI): model/dco.va
	@mkdir -p $(@D)
	openvaf $< -o $@ >build/model/openvaf.log
	@test -s $@
