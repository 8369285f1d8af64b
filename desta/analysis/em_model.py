# Palace model of one EM run

import json
import sys
from pathlib import Path

# Conductor models of gds2palace by the study's names
CONDUCTORS = {"surface": "surface", "volume": "solve_inside"}

# Fixed settings of every run; the study's reuse check compares them too
SETTINGS = {
    "element_order": 2,
    "cells_per_wavelength": 10.0,
    "meshsize_max_um": 70.0,
    "boundary": "ABC",
    "sweep_tolerance": 1e-3,
    "estimator": False,
}


def build(order_path: Path) -> None:
    """Write the mesh and config.json that gds2palace makes from the run's order file."""
    from gds2palace import simulation_setup, stackup_reader, gds_reader, utilities

    order = json.loads(order_path.read_text())
    folder = order_path.parent
    stackup = utilities.get_stackup_path(order["stackup"])

    # Ports: one lumped port in the plane of the pins' metal for each coil
    ports = simulation_setup.all_simulation_ports()
    for port in order["ports"]:
        ports.add_port(simulation_setup.simulation_port(
            portnumber=port["number"], voltage=1.0, port_Z0=order["z0"], source_layernum=port["layer"],
            target_layername=port["metal"], direction=port["direction"]))

    # Stackup and geometry
    materials, dielectrics, metals = stackup_reader.read_substrate(stackup, variable_overrides={})
    layers = metals.getlayernumbers()
    layers.extend(ports.portlayers)
    polygons = gds_reader.read_gds(
        order["gds"], layers, cellname=order["cell"], purposelist=[0], metals_list=metals,
        preprocess=True, merge_polygon_size=order["merge_um"],
        gds_boundary_layers=dielectrics.get_boundary_layers(), mirror=False,
        offset_x=0, offset_y=0, layernumber_offset=0)

    settings = {
        "unit": 1e-6,
        "margin": order["margin_um"],
        "air_around": order["air_um"],
        "refined_cellsize": order["mesh_um"],
        "cells_per_wavelength": SETTINGS["cells_per_wavelength"],
        "meshsize_max": SETTINGS["meshsize_max_um"],
        "adaptive_mesh_iterations": 0,
        "order": SETTINGS["element_order"],
        "boundary": [SETTINGS["boundary"]] * 6,
        "conductor_model": CONDUCTORS[order["conductor"]],
        "no_gui": True,
        "preview_only": False,
        "no_preview": True,
        "simulation_ports": ports,
        "materials_list": materials,
        "dielectrics_list": dielectrics,
        "metals_list": metals,
        "layernumbers": layers,
        "allpolygons": polygons,
        "sim_path": str(folder),
        "model_basename": "model",
    }
    if order.get("via_correction"):
        settings["fill_factor_correction"] = True
    if "sweep_hz" in order:
        start, stop, step = order["sweep_hz"]
        settings.update(fstart=start, fstop=stop, fstep=step)
    else:
        settings["fpoint"] = list(order["frequencies_hz"])
        settings["adaptive_sweep"] = False
    simulation_setup.create_palace(ports.all_active_excitations(), settings)

    # Skip the error estimate, which only adaptive refinement reads
    config_path = folder / "config.json"
    config = json.loads(config_path.read_text())
    if not SETTINGS["estimator"]:
        config["Solver"]["Linear"]["EstimatorMaxIts"] = 0

    # Hold the reduced model of a sweep far tighter than the default 2 %
    if "sweep_hz" in order:
        config["Solver"]["Driven"]["AdaptiveTol"] = SETTINGS["sweep_tolerance"]
    config_path.write_text(json.dumps(config, indent=2) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python -m desta.analysis.em_model ORDER.json")
    build(Path(sys.argv[1]))
