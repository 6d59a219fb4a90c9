#include "wudel/liberty/LibertyHeaderWriter.h"

#include <cstdlib>
#include <set>

#include "wudel/liberty/LibertyText.h"

namespace wudel {

namespace {

bool isNumber(const std::string& s) {
  if (s.empty()) return false;
  char* end = nullptr;
  std::strtod(s.c_str(), &end);
  return *end == '\0';
}

// The AST keeps complex-attribute arguments without their quotes; the kit quotes every
// non-numeric argument except inside define(), which names attribute types.
std::string complexStatement(const LibertyStatement& s, const std::vector<std::string>& args) {
  std::string out = s.name + "(";
  for (size_t i = 0; i < args.size(); ++i) {
    bool quote = s.name != "define" && !isNumber(args[i]);
    // The kit writes define(a,b,c) without spaces and every other list with ", ".
    out += (i ? (s.name == "define" ? "," : ", ") : "") + (quote ? "\"" + args[i] + "\"" : args[i]);
  }
  return out + ");";
}

void operatingConditions(std::string& out, const LibertyHeader& h, const Corner& c) {
  out += "    operating_conditions (\"" + c.name() + "\") {\n";
  out += "        voltage : " + libFixed(c.vdd) + ";\n";
  out += "        process : " + libFixed(h.ocProcess) + ";\n";
  out += "        temperature : " + libFixed(c.tempC) + ";\n";
  if (!h.ocTreeType.empty()) out += "        tree_type : \"" + h.ocTreeType + "\";\n";
  out += "    }\n";
}

void templates(std::string& out, const std::vector<std::pair<size_t, size_t>>& sizes) {
  std::set<std::pair<size_t, size_t>> seen;
  for (auto& sz : sizes) {
    if (!seen.insert(sz).second) continue;
    std::vector<double> i1, i2;
    for (size_t k = 1; k <= sz.first; ++k) i1.push_back(double(k));
    for (size_t k = 1; k <= sz.second; ++k) i2.push_back(double(k));
    // Liberty names the slew variable differently in the two kinds of template, as the kit does.
    out += "    power_lut_template (\"" + powerTemplateName(sz.first, sz.second) + "\") {\n";
    out += "        variable_1 : \"input_transition_time\";\n";
    out += "        variable_2 : \"total_output_net_capacitance\";\n";
    out += "        index_1(\"" + libList(i1) + "\");\n";
    out += "        index_2(\"" + libList(i2) + "\");\n";
    out += "    }\n";
    out += "    lu_table_template (\"" + delayTemplateName(sz.first, sz.second) + "\") {\n";
    out += "        variable_1 : \"input_net_transition\";\n";
    out += "        variable_2 : \"total_output_net_capacitance\";\n";
    out += "        index_1(\"" + libList(i1) + "\");\n";
    out += "        index_2(\"" + libList(i2) + "\");\n";
    out += "    }\n";
  }
}

// The kit's template for waveforms: its index is a placeholder, each group carries its own.
void driverWaveforms(std::string& out, const std::vector<DriverWaveformTable>& waveforms) {
  if (waveforms.empty()) return;
  out += "    lu_table_template (\"driver_waveform_template\") {\n";
  out += "        variable_1 : \"input_net_transition\";\n";
  out += "        variable_2 : \"normalized_voltage\";\n";
  out += "        index_1(\"1, 2\");\n";
  out += "        index_2(\"1, 2\");\n";
  out += "    }\n";
  for (auto& w : waveforms) {
    out += "    normalized_driver_waveform (\"driver_waveform_template\") {\n";
    for (auto& n : w.notes) out += "        /* " + n + " */\n";
    out += "        index_1(\"" + libList(w.slews) + "\");\n";
    out += "        index_2(\"" + libList(w.levels) + "\");\n";
    out += "        driver_waveform_name : \"" + w.name + "\";\n";
    out += "        values(";
    for (size_t i = 0; i < w.times.size(); ++i)
      out += std::string(i ? ", \\\n            " : "") + "\"" + libList(w.times[i]) + "\"";
    out += ");\n    }\n";
  }
}

}  // namespace

std::string powerTemplateName(size_t n1, size_t n2) {
  return "power_outputs_" + std::to_string(n1) + "_" + std::to_string(n2);
}

bool headerStatementDropped(const std::string& name) {
  return name == "default_wire_load" || name == "default_wire_load_mode" || name == "driver_model";
}

std::string delayTemplateName(size_t n1, size_t n2) {
  return "del_1_" + std::to_string(n1) + "_" + std::to_string(n2);
}

std::string writeLibertyHeader(const LibertyHeader& h, const Corner& corner, const std::string& libraryName,
                               const std::vector<std::pair<size_t, size_t>>& tableSizes, double maxTransition,
                               const std::vector<DriverWaveformTable>& waveforms) {
  std::string out = "library (\"" + libraryName + "\") {\n";
  bool groupsWritten = false;
  auto writeGroups = [&] {
    if (groupsWritten) return;
    operatingConditions(out, h, corner);
    templates(out, tableSizes);
    driverWaveforms(out, waveforms);
    groupsWritten = true;
  };
  for (auto& s : h.statements) {
    if (headerStatementDropped(s.name)) continue;
    if (s.kind == LibertyStatement::Kind::Complex) {
      auto args = s.values;
      if (s.name == "voltage_map" && args.size() == 2 && std::strtod(args[1].c_str(), nullptr) != 0.0)
        args[1] = libFixed(corner.vdd);
      out += "    " + complexStatement(s, args) + "\n";
      continue;
    }
    std::string raw = s.rawValue;
    if (s.name == "nom_voltage") raw = " " + libFixed(corner.vdd);
    else if (s.name == "nom_temperature") raw = " " + libFixed(corner.tempC);
    else if (s.name == "default_operating_conditions") raw = " \"" + corner.name() + "\"";
    else if (s.name == "default_max_transition" && maxTransition > 0) raw = " " + libFixed(maxTransition);
    out += "    " + s.name + " :" + raw + ";\n";
    if (s.name == "default_operating_conditions") writeGroups();
  }
  writeGroups();
  return out;
}

}  // namespace wudel
