#include "wudel/char/ReceiverLoad.h"

#include <cctype>

#include "wudel/char/EffectiveCapacitance.h"
#include "wudel/kit/CellNetlist.h"
#include "wudel/kit/LibertyHeader.h"
#include "wudel/spice/CellInstance.h"
#include "wudel/spice/DeckNumber.h"
#include "wudel/spice/DeckTemplate.h"
#include "wudel/util/Error.h"
#include "wudel/util/Text.h"

namespace wudel {

const char* receiverCell() { return "sky130_fd_sc_hd__inv_1"; }

// ngspice flattens X<instance> -> X<device> -> the model subckt's own M line, which the kit names
// M<model> (combined/continuous/models_fet.spice).
std::string receiverDeviceName(const std::string& instance, const Transistor& t) {
  return "m." + lower(instance) + "." + lower(t.name) + ".m" + lower(t.model);
}

std::string scaleInstanceLines(const Subckt& cell, const std::string& instance, const std::string& var,
                               const std::string& indent) {
  if (cell.transistors.empty()) throw Error("receiver load: " + cell.name + " has no transistors to scale");
  std::string out;
  for (auto& t : cell.transistors) out += indent + "alter @" + receiverDeviceName(instance, t) + "[m] = " + var + "\n";
  return out;
}

std::string scaleNominalReceiverLines(const Subckt& cell, const std::string& instance, const std::string& var,
                                      const std::string& indent) {
  if (cell.transistors.empty()) throw Error("receiver load: " + cell.name + " has no transistors to scale");
  std::string out;
  for (auto& t : cell.transistors) out += indent + "alter @" + nominalReceiverDeviceName(instance, t) + "[m] = " + var + "\n";
  return out;
}

std::string receiverInstance(const Subckt& receiver, const std::string& name, const std::string& in,
                             const std::string& out, const std::string& supply) {
  if (receiver.signalPorts() != std::vector<std::string>{"A", "Y"})
    throw Error("receiver load: " + receiver.name + " is not an inverter with pins A and Y");
  return cellInstance(receiver, name,
                      {{"A", in}, {"Y", out}, {"VPWR", supply}, {"VPB", supply}, {"VGND", "0"}, {"VNB", "0"}});
}

const char* nominalReceiverSubcktName() { return "wudel_receiver_nominal"; }

std::string nominalReceiverDeviceName(const std::string& instance, const Transistor& t) {
  return "m." + lower(instance) + ".x1." + lower(t.name) + ".m" + lower(t.model);
}

std::string nominalReceiverSubckt(const Subckt& receiver) {
  if (receiver.signalPorts() != std::vector<std::string>{"A", "Y"})
    throw Error("receiver load: " + receiver.name + " is not an inverter with pins A and Y");
  return std::string(".subckt ") + nominalReceiverSubcktName() + " A Y VPWR VGND MC_MM_SWITCH=0\n" +
         cellInstance(receiver, "1", {{"A", "A"}, {"Y", "Y"}, {"VPWR", "VPWR"}, {"VPB", "VPWR"}, {"VGND", "VGND"}, {"VNB", "VGND"}}) +
         "\n.ends " + nominalReceiverSubcktName();
}

std::string receiverCircuit(const Subckt& receiver, const std::string& out, double vdd) {
  auto inst = [&](const std::string& name, const std::string& in, const std::string& y) {
    return "X" + name + " " + in + " " + y + " vrcv 0 " + nominalReceiverSubcktName();
  };
  DeckVars v = {{"OUT", out},
                {"VDD", deckNumber(vdd)},
                {"RECEIVER_A", inst("RA", "rcv_a", "rcv_ya")},
                {"FANOUT_A", inst("QA", "rcv_ya", "rcv_qa")},
                {"RECEIVER_B", inst("RB", "rcv_b", "rcv_yb")},
                {"FANOUT_B", inst("QB", "rcv_yb", "rcv_qb")},
                {"FANOUT", std::to_string(kReceiverFanout)},
                {"RECEIVER_SUBCKT", nominalReceiverSubckt(receiver)}};
  std::string text = DeckTemplate::load("receiver_load.inc").render(v);
  if (!text.empty() && text.back() == '\n') text.pop_back();
  return text;
}

PinCapJob receiverUnitJob(const Corner& c, const std::vector<double>& slews, const std::vector<double>& loads) {
  if (slews.empty() || loads.empty()) throw Error("receiver load: no grid at " + c.name());
  // As CharCommand's pin-capacitance job of a characterised cell: its middle slew, lightest load.
  return PinCapJob{receiverCell(), c, {}, {slews[slews.size() / 2], loads.front()}};
}

std::vector<ReceiverLoad> measureReceiverUnits(Engine& engine, const Kit& kit, const CellNetlist& netlist,
                                               const LibertyHeader& h, const std::vector<PinCapJob>& jobs) {
  std::vector<ReceiverLoad> out;
  if (jobs.empty()) return out;
  auto caps = measureEffectiveCapacitance(engine, kit, netlist, h, jobs);
  for (size_t n = 0; n < jobs.size(); ++n) {
    const PinCapacitance& c = caps.at(n).at(0).cap;
    if (!c.rise || !c.fall)
      throw Error("receiver load: no delay-equivalent capacitance of " + std::string(receiverCell()) + " at " +
                  jobs[n].corner.name() + ": " + c.flag);
    out.push_back({*c.rise * h.capScale, *c.fall * h.capScale});
  }
  return out;
}

}  // namespace wudel
