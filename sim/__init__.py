"""Simulator runs and waveform measurements that the benches and the model's parameters come from."""
