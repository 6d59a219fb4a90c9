#pragma once
#include <string>
#include <vector>

#include "wudel/kit/CellNetlist.h"
#include "wudel/logic/SwitchLevel.h"
#include "wudel/spice/DeckNumber.h"

namespace wudel {

// Inputs and outputs of a cell come from the logic module's cellPins (ports on gates only are
// inputs, ports on a drain or source are outputs).

// Input vector k sets input j to bit (n-1-j) of k: the first input is the most significant bit,
// so vector 0 is all-low and the order matches a truth table read left to right.
bool inputBit(int vector, size_t input, size_t inputCount);
int vectorCount(const CellPins& pins);
// Liberty boolean of the vector: "!A&B" (inputs in port order).
std::string whenString(const CellPins& pins, int vector);

// Deck fragments shared by the DC and transient decks. Supplies: VPWR and VPB on node vdd, VGND
// and VNB on ground; input port P on node in_p driven by source vin_p; output P on node out_p.
std::string inputNode(const std::string& port);
std::string outputNode(const std::string& port);
std::string inputSource(const std::string& port);
// How a deck names the source of an input: inputSource here, arcInputSource in arc_nldm.sp.
using SourceName = std::string (*)(const std::string& port);
std::string cellInstance(const Subckt& cell, const CellPins& pins);
// One DC source per input ("vin_a in_a 0 0"); a constant PWL when `pwl` so that a transient can
// alter it per point.
std::string inputSources(const CellPins& pins, bool pwl);


}  // namespace wudel
