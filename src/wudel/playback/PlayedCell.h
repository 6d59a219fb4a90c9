#pragma once
#include <functional>
#include <string>

#include "wudel/compare/DelayModels.h"
#include "wudel/device/DeviceRun.h"
#include "wudel/kit/CellNetlist.h"

namespace wudel {

// A cell with one network played by a device law: every transistor of the played polarity (the
// nfets, which pull a falling output down, or the pfets, which pull a rising one up) replaced by
// the law's device with its own fitted parameters; the other network keeps the kit's transistors,
// so the played-back edge differs from the kit's by the law alone (the formula of each edge also
// takes that edge's device alone: the thesis, section 5.5). The law's devices carry current only:
// the replaced transistors' capacitances are not in the played cell.
struct PlayedCell {
  Subckt cell;       // ports as the kit's cell, name law_<law>_<nfet|pfet>_<cell>
  std::string text;  // the law's subckt and the played cell's, for the deck's LAW_DEVICES
};

// `fitOf` gives the device result whose fits stand in for a transistor (the sweep of its model
// nearest in width); it throws when there is none.
PlayedCell playedCell(const Subckt& kitCell, DelayModel law, bool nmos,
                      const std::function<const DeviceResult&(const Transistor&)>& fitOf);

}  // namespace wudel
