# ----------------------------------------------------------------------------
# model_tone.py : the model converting the tone, with its spectrum
# ----------------------------------------------------------------------------

import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import model
from measure.plots import spectrum_plot

parameters, image = Path(sys.argv[1]), Path(sys.argv[2])
values = model.read_parameters(parameters)
with tempfile.TemporaryDirectory() as folder:
    result = model.tone(folder, values)

title = (f"-6 dBFS tone, {model.TONE_CLOCKS} clocks, model with tt blocks: "
         f"SNDR {result['sndr_db']:.1f} dB in 1 MHz")
spectrum_plot(result["levels"], title, image)
print(f"model with the block parameters of {parameters}")
print(f"sndr_db = {result['sndr_db']:.2f}")
print(f"spectrum in {image}")
