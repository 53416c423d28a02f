# Test records for scripts/spectrum.py, made in code
import numpy as np

FS = 6.4e6


def sine(count, amplitude, frequency, noise_rms=0.0, dc=0.0, phase=0.3, seed=1):
    time = np.arange(count) / FS
    noise = np.random.default_rng(seed).normal(0.0, noise_rms, count) if noise_rms else 0.0
    return dc + amplitude * np.sin(2 * np.pi * frequency * time + phase) + noise


def ideal_second_order(inputs):
    x1 = x2 = 0.0
    v = 1.0
    bits = np.empty(len(inputs))
    for index, u in enumerate(inputs):
        x1 += 0.25 * (u - v)
        x2 += (2 / 7) * x1 - (1 / 7) * v
        v = 1.0 if x2 >= 0 else -1.0
        bits[index] = v
    return bits
