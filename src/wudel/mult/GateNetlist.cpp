#include "wudel/mult/GateNetlist.h"

#include <algorithm>
#include <functional>
#include <map>
#include <optional>
#include <regex>
#include <set>

#include "wudel/kit/LibertyAst.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

namespace wudel {

namespace {

std::string stripComments(const std::string& t) {
  std::string s = std::regex_replace(t, std::regex("/\\*[\\s\\S]*?\\*/"), " ");
  return std::regex_replace(s, std::regex("//[^\\n]*"), " ");
}

// "input [3:0] a" -> a[0] .. a[3]; "input a" -> a
void addBits(std::vector<std::string>& out, const std::string& range, const std::string& name) {
  if (range.empty()) {
    out.push_back(name);
    return;
  }
  std::smatch m;
  if (!std::regex_match(range, m, std::regex("\\[\\s*(\\d+)\\s*:\\s*(\\d+)\\s*\\]")))
    throw Error("bad range " + range + " of " + name);
  int hi = std::stoi(m[1]), lo = std::stoi(m[2]);
  if (hi < lo) std::swap(hi, lo);
  for (int i = lo; i <= hi; ++i) out.push_back(name + "[" + std::to_string(i) + "]");
}

std::string trim(const std::string& s) {
  auto b = s.find_first_not_of(" \t\r\n");
  auto e = s.find_last_not_of(" \t\r\n");
  return b == std::string::npos ? "" : s.substr(b, e - b + 1);
}

}  // namespace

GateNetlist GateNetlist::parse(const std::string& text, const std::string& src) {
  GateNetlist n;
  std::string t = stripComments(text);
  std::smatch m;
  if (!std::regex_search(t, m, std::regex("module\\s+(\\w+)"))) throw Error(src + ": no module");
  n.module = m[1];
  // Statements end with ';' (instances: "cell name ( .A(x), ... );").
  size_t pos = t.find(';', m.position(0)) + 1;
  const std::regex port("^(input|output)\\s*(\\[[^\\]]*\\])?\\s*(\\S+)$");
  const std::regex inst("^(\\S+)\\s+(\\S+)\\s*\\(([\\s\\S]*)\\)$");
  const std::regex conn("\\.(\\w+)\\s*\\(\\s*([^)]*?)\\s*\\)");
  while (pos < t.size()) {
    size_t end = t.find(';', pos);
    if (end == std::string::npos) break;
    std::string st = trim(t.substr(pos, end - pos));
    pos = end + 1;
    if (st.empty() || st.rfind("wire", 0) == 0) continue;
    if (st.rfind("endmodule", 0) == 0) break;
    if (std::regex_match(st, m, port)) {
      addBits(m[1] == "input" ? n.inputs : n.outputs, m[2], m[3]);
      continue;
    }
    if (st.rfind("assign", 0) == 0) throw Error(src + ": assign in a mapped netlist: " + st);
    if (!std::regex_match(st, m, inst)) throw Error(src + ": cannot read statement: " + st);
    GateInstance g;
    g.cell = m[1];
    g.name = m[2];
    std::string body = m[3];
    for (auto it = std::sregex_iterator(body.begin(), body.end(), conn); it != std::sregex_iterator(); ++it) {
      std::string net = (*it)[2];
      net.erase(std::remove_if(net.begin(), net.end(), ::isspace), net.end());
      if (net.empty()) continue;   // an unconnected pin
      if (net.find('\'') != std::string::npos) throw Error(src + ": constant on " + g.name + "." + (*it)[1].str());
      g.pins[(*it)[1]] = net;
    }
    n.instances.push_back(std::move(g));
  }
  if (n.inputs.empty() || n.outputs.empty()) throw Error(src + ": no ports");
  return n;
}

GateNetlist GateNetlist::readFile(const std::string& path) { return parse(wudel::readFile(path), path); }

const GateInstance& GateNetlist::instance(const std::string& name) const {
  for (auto& g : instances)
    if (g.name == name) return g;
  throw Error("no instance " + name + " in " + module);
}

CellFunctions CellFunctions::fromLiberty(const std::string& libPath) {
  CellFunctions f;
  auto lib = parseLibertyFile(libPath);
  for (auto* cell : lib->children("cell"))
    for (auto* pin : cell->children("pin"))
      if (pin->value("direction") == "output" && !pin->value("function").empty())
        f.outputs[cell->args.at(0)].emplace(pin->args.at(0), BoolExpr::parse(pin->value("function")));
  return f;
}

GateEvaluator::GateEvaluator(const GateNetlist& n, const CellFunctions& f) : netlist_(n), functions_(f) {
  // Which instance drives each net, then a depth-first order from the inputs.
  std::map<std::string, size_t> driver;
  for (size_t i = 0; i < n.instances.size(); ++i) {
    auto c = f.outputs.find(n.instances[i].cell);
    if (c == f.outputs.end()) throw Error("no function for cell " + n.instances[i].cell);
    for (auto& [pin, e] : c->second) {
      auto p = n.instances[i].pins.find(pin);
      if (p != n.instances[i].pins.end()) driver[p->second] = i;
    }
  }
  std::vector<int> state(n.instances.size(), 0);   // 0 new, 1 visiting, 2 done
  std::function<void(size_t)> visit = [&](size_t i) {
    if (state[i] == 2) return;
    if (state[i] == 1) throw Error("combinational loop at " + n.instances[i].name);
    state[i] = 1;
    auto& outs = f.outputs.at(n.instances[i].cell);
    for (auto& [pin, net] : n.instances[i].pins) {
      if (outs.count(pin)) continue;
      auto d = driver.find(net);
      if (d != driver.end()) visit(d->second);
    }
    state[i] = 2;
    order_.push_back(i);
  };
  for (size_t i = 0; i < n.instances.size(); ++i) visit(i);
}

std::map<std::string, bool> GateEvaluator::eval(const std::map<std::string, bool>& inputs) const {
  std::map<std::string, bool> v = inputs;
  for (auto& in : netlist_.inputs)
    if (!v.count(in)) throw Error("input " + in + " has no value");
  for (size_t i : order_) {
    auto& g = netlist_.instances[i];
    auto& outs = functions_.outputs.at(g.cell);
    std::map<std::string, bool> pinValues;
    for (auto& [pin, net] : g.pins)
      if (!outs.count(pin)) {
        auto it = v.find(net);
        if (it == v.end()) throw Error("net " + net + " at " + g.name + "." + pin + " has no driver");
        pinValues[pin] = it->second;
      }
    for (auto& [pin, e] : outs) {
      auto p = g.pins.find(pin);
      if (p != g.pins.end()) v[p->second] = e.eval(pinValues);
    }
  }
  return v;
}

std::map<std::string, bool> GateEvaluator::evalTernary(const std::map<std::string, bool>& known) const {
  std::map<std::string, bool> v;
  for (auto& in : netlist_.inputs)
    if (auto it = known.find(in); it != known.end()) v[in] = it->second;
  for (size_t i : order_) {
    auto& g = netlist_.instances[i];
    auto& outs = functions_.outputs.at(g.cell);
    std::map<std::string, bool> pinValues;
    std::vector<std::string> unknown;
    for (auto& [pin, net] : g.pins)
      if (!outs.count(pin)) {
        auto it = v.find(net);
        if (it == v.end()) unknown.push_back(pin);
        else pinValues[pin] = it->second;
      }
    for (auto& [pin, e] : outs) {
      auto p = g.pins.find(pin);
      if (p == g.pins.end()) continue;
      std::optional<bool> same;
      bool determined = true;
      for (unsigned long a = 0; a < (1ul << unknown.size()) && determined; ++a) {
        auto values = pinValues;
        for (size_t k = 0; k < unknown.size(); ++k) values[unknown[k]] = (a >> k) & 1;
        bool out = e.eval(values);
        if (same && *same != out) determined = false;
        same = out;
      }
      if (determined) v[p->second] = *same;
    }
  }
  return v;
}

}  // namespace wudel
