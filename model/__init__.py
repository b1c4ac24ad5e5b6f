# ---------------------------------------------------------------------------
# __init__.py    peak-distortion model of one wire
# ---------------------------------------------------------------------------
from model.inputs import Edges, Inputs, ModelError, load, save
from model.superposition import Response, waveform, worst_case
from model.budget import bathtub, budget_text, budgets, code_margins, eye, plot_bathtub, q_of
from model.comparison import compare, disagreement_pct, predict
