"""ensub check mapping: Yosys maps onto every library of the configuration the design that the library's
cells call for (ensub.synth.DESIGNS)."""
import json

from ..synth import MappingError, map_design

NAME = "check mapping"


def folder_for(project, corner):
    return project.build / "mapping" / corner["name"]


def main(project, arguments):
    results = []
    failures = []
    for corner in project.corners():
        library = project.library(corner)
        try:
            mapping = map_design(library, folder_for(project, corner))
        except MappingError as error:
            failures.append(f"{corner['name']}: {error}")
            continue
        cells = ", ".join(f"{count} {name}" for name, count in sorted(mapping.counts.items()))
        design = f"synth/{mapping.design.source.name}"
        print(f"{NAME}: {corner['name']}: {design}, {len(mapping.netlist.instances)} instances ({cells}), "
              f"area {mapping.area:.3f} um2, netlist {mapping.netlist_path}")
        results.append({"corner": corner["name"], "library": str(library), "design": design,
                        "top": mapping.design.top, "netlist": str(mapping.netlist_path), "counts": mapping.counts,
                        "area": mapping.area})
    report = project.checks / "mapping.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps({"check": "mapping", "failures": failures, "libraries": results}, indent=1))
    for failure in failures:
        print(f"{NAME}: FAIL {failure}")
    passed = not failures and bool(results)
    print(f"{NAME}: {'PASS' if passed else 'FAIL'}")
    return passed
