# Synthetic cases of the model views

Made-up run files in the interface that ramix/model_views.py reads from the
model benches' runs (build/model_sweeps/BENCH/spec/BENCH/CORNER/): the
bench's printed figures (command.log), its sweeps (model_sweep.csv,
model_twotone.csv), a parameter file's header and one card, and the
model_p1db run's comparison (p1db_compare.csv, cells.spice). Written by
hand; the figures are not ramix's. tests/test_model_views.py copies them
into a temporary run tree.
