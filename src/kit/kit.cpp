#include "kit/kit.hpp"

#include <algorithm>
#include <cctype>
#include <optional>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/sha256.hpp"
#include "common/text.hpp"

namespace fs = std::filesystem;

namespace rovit {

namespace {

const char* const shippedCorners[] = {
    "fast_1p32V_m40C", "fast_1p65V_m40C", "slow_1p08V_125C",
    "slow_1p35V_125C", "typ_1p20V_25C",   "typ_1p50V_25C",
};

const char* const libraryPrefix = "sg13g2_stdcell_";

std::string lower(std::string text) {
  for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string unquote(const std::string& word) {
  if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'') && word.back() == word.front())
    return word.substr(1, word.size() - 2);
  return word;
}

// SPICE LINES
// Logical lines with '+' continuations joined, comments dropped
std::vector<std::string> spiceLines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  std::string raw;
  while (std::getline(in, raw)) {
    for (size_t i = 1; i < raw.size(); ++i)
      if (raw[i] == '$' && (raw[i - 1] == ' ' || raw[i - 1] == '\t')) {
        raw.erase(i);
        break;
      }
    auto line = trim(raw);
    if (line.empty() || line[0] == '*') continue;
    if (line[0] == '+') {
      if (!lines.empty()) lines.back() += " " + line.substr(1);
      continue;
    }
    lines.push_back(line);
  }
  return lines;
}

std::optional<std::vector<std::string>> findSubckt(const std::string& netlist, const std::string& cell,
                                                   const std::string& source) {
  std::optional<std::vector<std::string>> ports;
  for (const auto& line : spiceLines(netlist)) {
    auto words = splitWhitespace(line);
    if (words.size() < 2 || lower(words[0]) != ".subckt" || lower(words[1]) != lower(cell)) continue;
    if (ports) throw Error("subcircuit " + cell + " is defined twice in " + source);

    ports.emplace();
    for (size_t i = 2; i < words.size(); ++i) {
      if (words[i].find('=') != std::string::npos || lower(words[i]) == "params:") break;
      ports->push_back(words[i]);
    }
    if (ports->empty()) throw Error("subcircuit " + cell + " in " + source + " has no ports");
  }
  return ports;
}

std::vector<std::string> subcktPorts(const std::string& netlist, const std::string& cell, const std::string& source) {
  auto ports = findSubckt(netlist, cell, source);
  if (!ports) throw Error("cell " + cell + " has no .subckt in " + source);
  return *ports;
}

// LEF
double lefArea(const std::string& lef, const std::string& cell, const std::string& source) {
  std::vector<std::string> words;
  std::istringstream in(lef);
  std::string line;
  while (std::getline(in, line)) {
    auto comment = line.find('#');
    for (auto& word : splitWhitespace(line.substr(0, comment))) words.push_back(word);
  }

  auto what = "SIZE of macro " + cell + " in " + source;
  bool inside = false;
  bool found = false;
  std::optional<double> area;
  for (size_t i = 0; i < words.size(); ++i) {
    if (!inside) {
      if (words[i] == "MACRO" && i + 1 < words.size() && words[i + 1] == cell) {
        if (found) throw Error("macro " + cell + " is defined twice in " + source);
        inside = found = true;
        ++i;
      }
      continue;
    }

    if (words[i] == "END" && i + 1 < words.size() && words[i + 1] == cell) {
      inside = false;
      ++i;
    } else if (words[i] == "SIZE") {
      if (area) throw Error(what + ": given twice");
      if (i + 4 >= words.size() || words[i + 2] != "BY" || words[i + 4] != ";")
        throw Error(what + ": expected SIZE x BY y ;");
      double width = parseNumber(words[i + 1], what);
      double height = parseNumber(words[i + 3], what);
      if (width <= 0 || height <= 0) throw Error(what + ": sides must be positive");
      area = width * height;
      i += 4;
    }
  }

  if (!found) throw Error("macro " + cell + " not found in " + source);
  if (inside) throw Error("macro " + cell + " in " + source + " has no END " + cell);
  if (!area) throw Error(what + ": missing");
  return *area;
}

void requireFile(const fs::path& path, const std::string& what) {
  if (!fs::is_regular_file(path)) throw Error(what + " missing: " + path.string() + " is not a file");
}

}  // namespace

// OPENING
Kit Kit::open(const fs::path& pdkRoot, const std::string& name) {
  Kit kit;
  kit.name_ = name;
  kit.pdkRoot_ = pdkRoot;
  kit.root_ = pdkRoot / name;

  if (!fs::is_directory(kit.root_))
    throw Error("kit '" + name + "' not found: " + kit.root_.string() + " does not exist");

  requireFile(kit.modelLibrary(), "model library");
  requireFile(kit.spiceinit(), ".spiceinit");
  requireFile(kit.cellNetlist(), "cell netlist");
  requireFile(kit.lef(), "cell LEF");
  requireFile(kit.verilog(), "cell Verilog");

  // OSDI device code
  if (!fs::is_directory(kit.osdiFolder()))
    throw Error("OSDI folder missing: " + kit.osdiFolder().string() + " does not exist");
  bool anyOsdi = false;
  for (const auto& entry : fs::directory_iterator(kit.osdiFolder()))
    if (entry.path().extension() == ".osdi") anyOsdi = true;
  if (!anyOsdi) throw Error("no .osdi files in " + kit.osdiFolder().string());

  // Exactly the six shipped libraries
  auto folder = kit.typicalLibrary().parent_path();
  if (!fs::is_directory(folder)) throw Error("Liberty folder missing: " + folder.string() + " does not exist");
  std::set<std::string> expected;
  for (const auto& path : kit.shippedLibraries()) expected.insert(path.filename().string());
  std::set<std::string> present;
  for (const auto& entry : fs::directory_iterator(folder))
    if (entry.path().extension() == ".lib") present.insert(entry.path().filename().string());
  for (const auto& file : expected)
    if (!present.count(file)) throw Error("shipped library missing: " + (folder / file).string());
  for (const auto& file : present)
    if (!expected.count(file)) throw Error("unexpected library " + (folder / file).string() + " in kit " + name);

  return kit;
}

// PATHS
fs::path Kit::modelLibrary() const { return root_ / "libs.tech/ngspice/models/cornerMOSlv.lib"; }
fs::path Kit::spiceinit() const { return root_ / "libs.tech/ngspice/.spiceinit"; }
fs::path Kit::osdiFolder() const { return root_ / "libs.tech/ngspice/osdi"; }
fs::path Kit::cellNetlist() const { return root_ / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; }
fs::path Kit::lef() const { return root_ / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"; }
fs::path Kit::verilog() const { return root_ / "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"; }

std::vector<fs::path> Kit::shippedLibraries() const {
  std::vector<fs::path> paths;
  for (const char* corner : shippedCorners)
    paths.push_back(root_ / "libs.ref/sg13g2_stdcell/lib" / (std::string(libraryPrefix) + corner + ".lib"));
  std::sort(paths.begin(), paths.end());
  return paths;
}

// A ROVIT corner starts with tt, ss or ff where the kit's file names say typ, slow or fast
fs::path Kit::shippedLibrary(const std::string& corner) const {
  auto separator = corner.find('_');
  auto process = corner.substr(0, separator);
  auto rest = separator == std::string::npos ? "" : corner.substr(separator);
  std::string kitCorner = corner;
  if (process == "tt") kitCorner = "typ" + rest;
  else if (process == "ss") kitCorner = "slow" + rest;
  else if (process == "ff") kitCorner = "fast" + rest;

  for (const char* shipped : shippedCorners)
    if (kitCorner == shipped)
      return root_ / "libs.ref/sg13g2_stdcell/lib" / (std::string(libraryPrefix) + shipped + ".lib");
  throw Error("kit " + name_ + " ships no library for corner " + corner);
}

fs::path Kit::typicalLibrary() const { return shippedLibrary("tt_1p20V_25C"); }

std::map<std::string, std::string> modelSectionFiles(const Kit& kit) {
  std::map<std::string, std::string> files;
  for (const char* section : {"mos_tt", "mos_ss", "mos_ff"})
    files[std::string(section) + ".lib"] =
        "* Generated by rovit: section " + std::string(section) + " of " + kit.modelLibrary().string() +
        ", its files named by path\n" + kit.sectionText(section);
  return files;
}

// CHECKS
std::string modelSection(const std::string& process) {
  if (process == "tt") return "mos_tt";
  if (process == "ss") return "mos_ss";
  if (process == "ff") return "mos_ff";
  throw Error("no model section for process '" + process + "'");
}

void Kit::requireSection(const std::string& section) const {
  for (const auto& found : parseLibSections(readFile(modelLibrary())))
    if (lower(found) == lower(section)) return;
  throw Error("model section '" + section + "' missing from " + modelLibrary().string());
}

std::string Kit::sectionText(const std::string& section) const {
  try {
    return parseLibSectionText(readFile(modelLibrary()), section, modelLibrary().parent_path());
  } catch (const Error& error) {
    throw Error(modelLibrary().string() + ": " + error.what());
  }
}

void Kit::requireCell(const std::string& cell) const {
  if (!findSubckt(readFile(cellNetlist()), cell, cellNetlist().string()))
    throw Error("cell " + cell + " has no .subckt in " + cellNetlist().string());
}

// CELL DATA
LibertyHeader Kit::header() const { return readAgreedHeader(shippedLibraries()); }

CellIndex Kit::cellIndex(const std::string& cell) const {
  try {
    return parseCellIndex(readFile(typicalLibrary()), cell);
  } catch (const Error& error) {
    throw Error(typicalLibrary().string() + ": " + error.what());
  }
}

std::vector<std::string> Kit::ports(const std::string& cell) const {
  return subcktPorts(readFile(cellNetlist()), cell, cellNetlist().string());
}

double Kit::area(const std::string& cell) const { return lefArea(readFile(lef()), cell, lef().string()); }

// MODEL DIGEST
std::string Kit::modelDigest() const {
  auto models = modelLibrary().parent_path();
  std::vector<fs::path> files;
  std::set<fs::path> seen;

  // Include files depth first, each once, in the order ngspice meets them
  auto follow = [&](const fs::path& file, auto& self) -> void {
    if (!seen.insert(file.lexically_normal()).second) return;
    files.push_back(file);
    for (const auto& name : parseModelIncludes(readFile(file))) self(models / name, self);
  };
  follow(modelLibrary(), follow);

  std::vector<fs::path> osdi;
  for (const auto& entry : fs::directory_iterator(osdiFolder()))
    if (entry.path().extension() == ".osdi") osdi.push_back(entry.path());
  std::sort(osdi.begin(), osdi.end(),
            [](const fs::path& a, const fs::path& b) { return a.filename().string() < b.filename().string(); });
  files.insert(files.end(), osdi.begin(), osdi.end());

  files.push_back(spiceinit());
  files.push_back(cellNetlist());
  return digestOf(files);
}

// PLAIN-TEXT READERS
std::vector<std::string> parseSubcktPorts(const std::string& netlist, const std::string& cell) {
  return subcktPorts(netlist, cell, "the netlist");
}

double parseLefArea(const std::string& lef, const std::string& cell) { return lefArea(lef, cell, "the LEF"); }

std::vector<std::string> parseLibSections(const std::string& modelLibrary) {
  std::vector<std::string> sections;
  std::optional<std::string> open;
  for (const auto& line : spiceLines(modelLibrary)) {
    auto words = splitWhitespace(line);
    auto keyword = lower(words[0]);

    // .lib NAME opens a section, .lib FILE NAME only names one
    if (keyword == ".lib" && words.size() == 2) {
      open = words[1];
    } else if (keyword == ".endl") {
      if (open && (words.size() < 2 || lower(words[1]) == lower(*open))) sections.push_back(*open);
      open.reset();
    }
  }
  return sections;
}

std::string parseLibSectionText(const std::string& modelLibrary, const std::string& section,
                                const fs::path& modelsFolder) {
  auto inFolder = [&](const std::string& word) { return "\"" + (modelsFolder / unquote(word)).string() + "\""; };
  std::string text;
  bool open = false;
  bool closed = false;
  for (const auto& line : spiceLines(modelLibrary)) {
    auto words = splitWhitespace(line);
    auto keyword = lower(words[0]);
    if (!open) {
      if (keyword == ".lib" && words.size() == 2 && lower(words[1]) == lower(section)) {
        if (closed) throw Error("model section '" + section + "' is defined twice");
        open = true;
      }
      continue;
    }
    if (keyword == ".endl") {
      open = false;
      closed = true;
      continue;
    }
    if (keyword == ".lib" && words.size() == 2)
      throw Error("model section '" + section + "' holds the start of section '" + words[1] + "'");
    // ngspice takes any keyword starting with .inc as .include
    if ((keyword.rfind(".inc", 0) == 0 && words.size() == 2) || (keyword == ".lib" && words.size() == 3)) {
      words[1] = inFolder(words[1]);
      std::string joined;
      for (const auto& word : words) joined += (joined.empty() ? "" : " ") + word;
      text += joined + "\n";
      continue;
    }
    if (keyword.rfind(".inc", 0) == 0 || keyword == ".lib")
      throw Error("model section '" + section + "' holds a line that is read as no file: " + line);
    text += line + "\n";
  }
  if (open) throw Error("model section '" + section + "' has no .endl");
  if (!closed) throw Error("model section '" + section + "' missing");
  return text;
}

std::vector<std::string> parseModelIncludes(const std::string& modelLibrary) {
  std::vector<std::string> files;
  std::set<std::string> seen;
  auto add = [&](const std::string& word) {
    auto file = unquote(word);
    if (seen.insert(file).second) files.push_back(file);
  };

  for (const auto& line : spiceLines(modelLibrary)) {
    auto words = splitWhitespace(line);
    auto keyword = lower(words[0]);

    // ngspice takes any keyword starting with .inc as .include
    if (keyword.rfind(".inc", 0) == 0 && words.size() >= 2) add(words[1]);
    else if (keyword == ".lib" && words.size() >= 3) add(words[1]);
  }
  return files;
}

std::string digestOf(const std::vector<fs::path>& files) {
  // Length prefixes keep the boundary between name and contents unambiguous
  std::string record;
  for (const auto& file : files) {
    if (!fs::is_regular_file(file)) throw Error("cannot read " + file.string() + " for the model digest");
    auto contents = readFile(file);
    auto name = file.filename().string();
    record += std::to_string(name.size()) + ":" + name + "\n";
    record += std::to_string(contents.size()) + ":" + contents + "\n";
  }
  return sha256Hex(record);
}

}  // namespace rovit
