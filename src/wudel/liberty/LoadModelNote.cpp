#include "wudel/liberty/LoadModelNote.h"

#include <regex>

#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

namespace wudel {

std::string loadModelComment(const std::string& model) {
  if (model == "gates")
    return "/* load_model : gates -- each table point's load index (total_output_net_capacitance) was met by kit "
           "inv_1 receivers, each driving four inv_1, scaled to the index in units of inv_1 A's delay-equivalent "
           "capacitance; internal power holds the receivers' input charge (their Miller charge too): right for nets "
           "of gate pins. */\n";
  if (model == "capacitor")
    return "/* load_model : capacitor -- each table point's load index (total_output_net_capacitance) was met by a "
           "lumped capacitor of the index value; internal power holds no receiver's charge: right for nets that are "
           "mostly wire. */\n";
  throw Error("liberty: load model " + model + " is neither gates nor capacitor");
}

std::string pinCapacitanceComment() {
  return "/* pin_capacitance : delay_equivalent -- rise_capacitance and fall_capacitance are each input pin's "
         "delay-equivalent capacitance (the capacitor that gives a kit inv_1 driver, with the declared input edge, the "
         "delay four real pins give it, per pin), not its charge; capacitance is their mean. OpenSTA takes "
         "rise_capacitance and fall_capacitance for delay and for switching power, not capacitance. */\n";
}

std::string loadModelOfText(const std::string& text, const std::string& where) {
  // A comment line "/* load_model : <name> ...": searched by its key (libraries are megabytes).
  static const std::regex line(R"(^/\*\s*load_model\s*:\s*([A-Za-z_]+))");
  std::string found;
  for (size_t at = text.find("load_model"); at != std::string::npos; at = text.find("load_model", at + 1)) {
    size_t start = text.rfind("/*", at);
    if (start == std::string::npos || at - start > 8) continue;
    std::smatch m;
    std::string head = text.substr(start, 64);
    if (!std::regex_search(head, m, line)) continue;
    std::string model = m[1].str();
    if (model != "gates" && model != "capacitor")
      throw Error(where + ": states load_model " + model + ", neither gates nor capacitor");
    if (!found.empty() && found != model) throw Error(where + ": states load_model " + found + " and " + model);
    found = model;
  }
  if (found.empty()) throw Error(where + ": states no load_model (a /* load_model : gates|capacitor */ line)");
  return found;
}

std::string loadModelOfLibrary(const std::string& path) { return loadModelOfText(readFile(path), path); }

void requireLoadModel(const std::string& path, const std::string& model) {
  if (std::string has = loadModelOfLibrary(path); has != model)
    throw Error(path + ": measured into load_model " + has + ", but the configuration asks for " + model);
}

}  // namespace wudel
