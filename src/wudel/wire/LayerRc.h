#pragma once
#include <string>

namespace wudel {

class Kit;

// One routing layer's resistance and capacitance as a tech LEF states them (LEF's UNITS: ohms,
// picofarads, microns): RESISTANCE RPERSQ (ohm per square), CAPACITANCE CPERSQDIST (pF per um^2 of
// area over substrate), EDGECAPACITANCE (pF per um of edge) and the layer's default WIDTH (um).
struct LayerRc {
  std::string layer;
  std::string source;            // the file they were read from
  double defaultWidthUm = 0;
  double rPerSquare = 0;         // ohm
  double cPerSquareUm = 0;       // pF / um^2
  double edgeCPerUm = 0;         // pF / um, one edge
  // Per um of a wire of width w (um) far longer than wide: R = RPERSQ / w, C = CPERSQDIST w plus
  // EDGECAPACITANCE on both long edges (the wire's ends left out). Throws wudel::Error for a width
  // below the layer's default (the minimum the router draws).
  double ohmPerUm(double widthUm) const;
  double pfPerUm(double widthUm) const;
};

// The LAYER <layer> block of a tech LEF's text. Throws wudel::Error (one line, naming the file, the
// line where it can) for a missing layer, a missing or repeated statement among the four, a value
// that is not a positive number, or a UNITS block that is not ohms and picofarads.
LayerRc parseLayerRc(const std::string& lefText, const std::string& sourceName, const std::string& layer);
LayerRc readLayerRc(const std::string& lefPath, const std::string& layer);

// The kit's tech LEF of the sky130_fd_sc_hd library at an RC corner (min, nom, max):
// libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__<rc>.tlef. Throws for another corner name.
std::string techLefPath(const Kit& kit, const std::string& rcCorner);

// The RC corner the spec pairs with a Liberty process corner (wires.rc_corner). Throws wudel::Error
// for a process the spec pairs with none.
std::string rcCornerFor(const std::string& process);

}  // namespace wudel
