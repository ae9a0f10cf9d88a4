# Sign of the detector gain error

Eq. 14 of Peng and Chan divides by 1 - (1 + Cp2/Cf)/A, so a finite gain raises the output, and Table III lists the gain error as +0.2 %. Solving the charge balance of the inverting input with out = -A times the input gives 1 + (1 + (Cp2 + Cx + Cin)/Cf)/A instead, so the output falls. The budget and the model use the physical sign, and `tests/test_budget.py` checks it. Their detector gain row is therefore negative, and any comparison with Table III must flip it.
