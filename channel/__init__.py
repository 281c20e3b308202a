# ---------------------------------------------------------------------------
# __init__.py : host board channel, network and ngspice ladder
# ---------------------------------------------------------------------------
from channel.rlgc import LENGTH, LOSS_TARGET_DB, F_NYQUIST, flight_time, network, sdd21, leg_s21
from channel.ladder import Ladder, fit_ladder, write_ladder, ladder_text, PAD_FARADS
