import os
import json
from drivers import driver
HERE = os.path.dirname(os.path.abspath(__file__))
cfg = json.load(open(os.path.join(HERE, "drivers.json")))
driver(os.path.join(HERE, "..", "cp_driver.sch"), cfg["main"], cfg["main_note"], cfg["main_wires"])
driver(os.path.join(HERE, "..", "cp_driver_aux.sch"), cfg["aux"], cfg["aux_note"], cfg["aux_wires"])
