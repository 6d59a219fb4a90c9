#include "wudel/mc/LvfLiberty.h"

#include <algorithm>
#include <filesystem>

#include "wudel/kit/LibertyAst.h"
#include "wudel/liberty/LibertyText.h"
#include "wudel/util/Error.h"
#include "wudel/util/Files.h"

namespace wudel {

namespace {

std::string beginMarker(const std::string& cell) { return "/* wudel mc LVF " + cell + " begin */"; }
std::string endMarker(const std::string& cell) { return "/* wudel mc LVF " + cell + " end */"; }

// Drops the lines from each begin marker through its end marker (an earlier run's groups).
std::string stripEarlierLvf(const std::string& text, const std::string& cell) {
  std::string out;
  const std::string b = beginMarker(cell), e = endMarker(cell);
  size_t pos = 0;
  while (true) {
    size_t hit = text.find(b, pos);
    if (hit == std::string::npos) break;
    size_t lineStart = text.rfind('\n', hit);
    lineStart = lineStart == std::string::npos ? 0 : lineStart + 1;
    size_t stop = text.find(e, hit);
    if (stop == std::string::npos) throw Error("liberty: LVF begin marker of " + cell + " without its end");
    size_t lineEnd = text.find('\n', stop);
    lineEnd = lineEnd == std::string::npos ? text.size() : lineEnd + 1;
    out += text.substr(pos, lineStart - pos);
    pos = lineEnd;
  }
  return out + text.substr(pos);
}

// Where text goes in front of offset `at`: the start of its line when only blanks precede it.
size_t lineStartBefore(const std::string& text, size_t at) {
  size_t i = at;
  while (i > 0 && (text[i - 1] == ' ' || text[i - 1] == '\t')) --i;
  return (i == 0 || text[i - 1] == '\n') ? i : at;
}

std::string templateText(size_t n1, size_t n2) {
  std::vector<double> i1, i2;
  for (size_t k = 1; k <= n1; ++k) i1.push_back(double(k));
  for (size_t k = 1; k <= n2; ++k) i2.push_back(double(k));
  return "    lu_table_template (\"" + lvfTemplateName(n1, n2) + "\") {\n"
         "        variable_1 : \"input_net_transition\";\n"
         "        variable_2 : \"total_output_net_capacitance\";\n"
         "        index_1(\"" + libList(i1) + "\");\n"
         "        index_2(\"" + libList(i2) + "\");\n"
         "    }\n";
}

std::string arcText(const Arc& a) {
  return a.relatedPin + "->" + a.pin + " " + a.timingSense + (a.when.empty() ? "" : " when " + a.when);
}

}  // namespace

std::string lvfTemplateName(size_t n1, size_t n2) {
  return "wudel_lvf_" + std::to_string(n1) + "_" + std::to_string(n2);
}

std::string attachLvf(const std::string& libText, const std::string& source, const std::string& cell,
                      const std::vector<ArcLvf>& arcs, std::vector<std::string>* notes,
                      const std::vector<Withheld>& withheld, const std::string& corner) {
  std::string text = stripEarlierLvf(libText, cell);
  auto lib = parseLiberty(text, source);
  const LibertyGroup* cellGroup = lib->child("cell", cell);
  if (!cellGroup) {
    if (notes) notes->push_back(source + ": no cell " + cell + ", no LVF");
    return text;
  }
  std::vector<std::pair<size_t, std::string>> inserts;
  std::vector<std::pair<size_t, size_t>> templatesNeeded;
  for (auto& lvf : arcs) {
    std::vector<const LibertyGroup*> hits;
    for (auto* pin : cellGroup->children("pin"))
      if (!pin->args.empty() && pin->args[0] == lvf.arc.pin)
        for (auto* t : pin->children("timing"))
          if (t->value("related_pin") == lvf.arc.relatedPin && t->value("timing_sense") == lvf.arc.timingSense &&
              t->value("when") == lvf.arc.when)
            hits.push_back(t);
    if (hits.size() > 1)
      throw Error("liberty: " + source + ": " + cell + " " + arcText(lvf.arc) + " matches " +
                  std::to_string(hits.size()) + " timing groups");
    if (hits.empty()) {
      if (notes) notes->push_back(source + ": " + cell + " " + arcText(lvf.arc) + ": no timing group (left out by char), no LVF");
      continue;
    }
    const Withheld* w = findWithheld(withheld, cell, "lvf", corner);
    if (!w) w = findWithheld(withheld, cell, "lvf " + lvf.arc.relatedPin + "->" + lvf.arc.pin, corner);
    if (w) {
      inserts.push_back({lineStartBefore(text, hits[0]->endOffset),
                         "                " + beginMarker(cell) + "\n                /* LVF withheld: " + w->reason +
                             " */\n                " + endMarker(cell) + "\n"});
      continue;
    }
    if (lvf.tables.empty()) continue;
    const auto& any = lvf.tables.begin()->second;
    std::pair<size_t, size_t> size{any.index1.size(), any.index2.size()};
    std::string name = lvfTemplateName(size.first, size.second);
    if (std::find(templatesNeeded.begin(), templatesNeeded.end(), size) == templatesNeeded.end())
      templatesNeeded.push_back(size);
    std::string body = "                " + beginMarker(cell) + "\n" +
                       lvfLibertyGroups(lvf, name, "                ") + "                " + endMarker(cell) + "\n";
    inserts.push_back({lineStartBefore(text, hits[0]->endOffset), body});
  }
  const LibertyGroup* firstCell = lib->child("cell");
  for (auto& [n1, n2] : templatesNeeded)
    if (!lib->child("lu_table_template", lvfTemplateName(n1, n2)))
      inserts.push_back({lineStartBefore(text, firstCell->beginOffset), templateText(n1, n2)});
  std::stable_sort(inserts.begin(), inserts.end(), [](auto& a, auto& b) { return a.first > b.first; });
  for (auto& [at, s] : inserts) text.insert(at, s);
  parseLiberty(text, source + " (with LVF)");
  return text;
}

bool attachLvfToFile(const std::string& path, const std::string& cell, const std::vector<ArcLvf>& arcs,
                     std::vector<std::string>* notes, const std::vector<Withheld>& withheld, const std::string& corner) {
  if (!std::filesystem::exists(path)) {
    if (notes) notes->push_back(path + ": not written by char (run `wudel char` first, or the cell is below its floor)");
    return false;
  }
  writeFileAtomic(path, attachLvf(readFile(path), path, cell, arcs, notes, withheld, corner));
  return true;
}

}  // namespace wudel
