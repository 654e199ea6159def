"""Codes of the behavioural loop against the comparator's offset, at tt 1.2 V (PYTHONPATH=src python3 benches/study/offset_cost.py)."""

from gruel.model import Integrator, loop_code

# N, r_o and C at tt 1.2 V from doc/ldx_integ.md (operating point), nearest input
POINTS = {0.0: (1.029, 5.81e9), 2.5e-9: (1.029, 5.81e9), 10e-9: (1.021, 1.70e9), 20e-9: (1.016, 0.964e9)}
C, I_DAC, V_START = 0.999e-12, 25.6e-9, 0.128
OFFSETS_MV = [-100, -64, -32, -16, -8, 0, 8, 16, 32, 64, 100]

print("offset (mV) | " + " | ".join(f"{i * 1e9:g} nA" for i in POINTS))
for mv in OFFSETS_MV:
    codes = [loop_code(Integrator(r_o=r_o, c=C), n, i_in, I_DAC, V_START, threshold=mv * 1e-3)
             for i_in, (n, r_o) in POINTS.items()]
    print(f"{mv:+d} | " + " | ".join(str(c) for c in codes))
