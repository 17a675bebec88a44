outer deck for the deck assembly test
.include deck_inner.inc
.include ../../cells/divider.spice
.model controller_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/tests/cases/deck_inner.inc"])
.end
