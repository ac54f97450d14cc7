"""gelhold-synth's loop model: the linear loop (linear), the fitted parameters (params), the
edge-by-edge loop (loop), the model's rows (rows) and the loop table for the docs (looptable).
The calibration algorithms that the logic runs are stated once in cal."""
