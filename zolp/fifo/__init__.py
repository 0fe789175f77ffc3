# ------------------------------------------------------------------------------
# __init__.py  FIFO netlists and token decks of the four styles
# ------------------------------------------------------------------------------

from zolp import spef
from zolp.fifo.capture import (CAPTURE, CAPTURE_BENCH, CAPTURE_CORNERS, CAPTURE_KEYS, DETECTORS, SIGNED_KEYS,
                               capture_table, capture_times, checked_capture, write_capture)
from zolp.fifo.decks import (COMPILED, COMPILED_LINK, CORNER_SUPPLIES, DECKS, ENVIRONMENT, LIBERTY, LOG_NAME,
                             MARGIN_WAVES, PARASITICS, TOKEN_FILE, TOKEN_LINK, block_parasitics, deck, end_loads,
                             environment_measures, first_token, margin_probes, optional_measures, wired)
from zolp.fifo.environment import (BRIDGE_PS, CELL_ARCS, COSIM_DELAY_PS, CYCLES, CYCLE_MARGIN, END_DELAYS, END_KEYS,
                                   EXPRESSIONS, RESET_RAMP_PS, RESET_STAGES, STEP_LIMIT_PS, TOKENS, bench_figures,
                                   cell_delays, checked_end_delays, end_delay_table, end_delays,
                                   environment_arguments, expected_cycle_ps, expected_cycles, positive, ramp_ps,
                                   read_table, run_times, write_end_delays)
from zolp.fifo.netlist import (BLOCK, block, block_fifo, block_net, block_ports, block_verilog, module_name,
                               module_text, natural, output_port, verilog)
from zolp.fifo.stages import (BITS, OUTPUTS, PINS, RAILS, ROOT, STAGES, STYLES, SUPPLIES, FifoError, Instance, Style,
                              cell_counts, check, check_nets, done, fifo, instance, ports, rail, stage, stage_counts,
                              style_of)
