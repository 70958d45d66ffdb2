# Kit PCells and images through KLayout

import json
import os
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

DRAW_SCRIPT = """
import json, os, pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
for name, pcell, params in json.loads(os.environ["PCELL_DEVICES"]):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    static = layout.convert_cell_to_static(cell.cell_index())
    layout.cell(static).name = name
    layout.delete_cell(cell.cell_index())
layout.write(os.environ["PCELL_GDS"])
"""

IMAGE_SCRIPT = """
import os, pya
view = pya.LayoutView()
view.load_layout(os.environ["IMAGE_GDS"])
view.load_layer_props(os.environ["IMAGE_LYP"])
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
size = int(os.environ["IMAGE_SIZE"])
view.save_image(os.environ["IMAGE_PNG"], size, size)
"""


def klayout(script_text, script, **variables):
    script.write_text(script_text)
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT), **variables)
    subprocess.run(["klayout", "-zz", "-r", str(script)], env=environment, check=True)


def draw(devices, gds):
    """Write each [name, pcell, parameters] device as a static cell into gds; parameters are strings such as '2u'."""
    klayout(DRAW_SCRIPT, gds.with_suffix(".py"), PCELL_DEVICES=json.dumps(devices), PCELL_GDS=str(gds))


def image(gds, png, size):
    klayout(IMAGE_SCRIPT, gds.parent / "image.py", IMAGE_GDS=str(gds), IMAGE_PNG=str(png), IMAGE_SIZE=str(size),
            IMAGE_LYP=str(KIT / "tech" / "sg13g2.lyp"))
