# ----------------------------------------------------------------------------
# bias.mk  bias and ring start-up at the three corners
# ----------------------------------------------------------------------------

BIAS_CORNERS := tt_1v80_27c ss_1v71_125c ff_1v89_m40c
BIAS_FIGURES := nbias_error_mv pg_error_mv nbr1_error_mv nbf_error_mv nfd_error_mv \
                nfr1_error_mv nfa_error_mv pfr_error_mv nfb_error_mv ncas_error_mv \
                pdump_error_mv dt_error_mv da_error_mv dg_error_mv pctrl_error_mv \
                nctrl_error_mv worst_error_mv final_drift_mv \
                frequency_error_pct count_mhz final_mhz cpu_s

.PHONY: bias_startup

# Each corner runs the ring on transistors through the whole wait, about two
# CPU-hours, so the three run side by side.
bias_startup: build/netlist/bias.spice build/netlist/dco.spice $(SPICE_INIT)
	printf '%s\n' $(BIAS_CORNERS) | xargs -P 3 -I{} sh -c '\
	    mkdir -p build/corners/{} && rm -f build/corners/{}/bias_startup.log && \
	    /usr/bin/time -f "cpu_user_s = %U\ncpu_system_s = %S" -o build/corners/{}/bias_startup_tb.time \
	        benches/run_corner.sh bias_startup_tb {} && \
	    python3 benches/startup.py build/corners/{} >build/corners/{}/bias_startup.log'
	python3 benches/corner_table.py bias_startup $(BIAS_CORNERS) $(BIAS_FIGURES)
