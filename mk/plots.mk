# Datasheet curves: three of the datasheet's main plots, each from one signoff sim run at the
# typical corner (gm_core extracted, the other blocks schematic).  Included from the top
# Makefile; run from the repository root.  Outside CI, and not a sign-off (signoff sim prints
# the rows it touches at tt only); a plot script that cannot read its run's output fails.  The
# runs go one at a time, one ngspice with one thread (-j 1): the trim bench takes 10 to 30
# minutes, im3 (its three input common modes) about 6, noise_curve about 1.
#   make plots             doc/im3_spectrum.png, doc/noise.png, doc/trim_steps.png
#   make plot-im3          the im3 bench -> doc/im3_spectrum.png
#   make plot-noise        the noise_curve bench (benches/records.toml) -> doc/noise.png
#   make plot-trim         the trim bench -> doc/trim_steps.png
# Each plot's title names its bench, corner and the tree's commit (git rev-parse --short HEAD,
# -dirty when benches/, spice/, model/, rtl/, layout/ or signoff/ differ from it).

PLOTS_CONFIG := signoff/puffin_ladder.toml
PLOTS_RUNS   := build/signoff/puffin_ladder.sim

.PHONY: plots plot-im3 plot-noise plot-trim

# one run after the other, even under make -j
plots: install decoder layout
	$(MAKE) --no-print-directory -j1 plot-im3 plot-noise plot-trim

plot-im3: install decoder layout
	$(SIGNOFF) sim -j 1 $(PLOTS_CONFIG) im3 --corner tt
	$(PYTHON) tools/plot_im3.py $(PLOTS_RUNS).im3/spec/im3/tt doc/im3_spectrum.png

plot-noise: install decoder layout
	$(SIGNOFF) sim -j 1 benches/records.toml noise_curve --corner tt
	$(PYTHON) tools/plot_noise.py build/signoff/records.sim.noise_curve/spec/noise_curve/tt doc/noise.png

plot-trim: install decoder layout
	$(SIGNOFF) sim -j 1 $(PLOTS_CONFIG) trim --corner tt
	$(PYTHON) tools/plot_trim.py $(PLOTS_RUNS).trim/spec/trim/tt doc/trim_steps.png
