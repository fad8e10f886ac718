vco24 mismatch at the outer corners
===================================

``make mismatch`` runs steps (30 samples) and out (20 samples) at ss_hot and ff_cold, and
divrange (20 samples) at ss_cold, and writes this record with ``sweeps/record.py``. It was
not run on the drawn circuit of this tree, so this record holds no figures yet and the run
is listed in ``signoff/pending``.

Mismatch ran at tt in the clean-clone CI run (``signoff run signoff/vco24.toml``, extracted
core, varactor and band array): band_step_min 0.841 to 0.854 and band_step_max 1.167 to
1.187 over 30 samples of steps, and hd2_rejection 34.1 to 52.4 dB over 20 samples of out.
