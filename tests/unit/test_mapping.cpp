#include <gtest/gtest.h>

#include <filesystem>
#include <map>
#include <stdexcept>
#include <string>

#include <unistd.h>

#include "check/mapping.hpp"
#include "common/error.hpp"
#include "common/text.hpp"

namespace fs = std::filesystem;

namespace {

fs::path cases() { return fs::path(ROVIT_CASES_DIR); }

// ABC refuses a library with fewer than three cell classes, so the case library holds a
// buffer beside the inverter and the NAND.
fs::path tinyLibrary() { return cases() / "liberty" / "tiny_inv_nand2_buf.lib"; }

class Mapping : public ::testing::Test {
 protected:
  void SetUp() override {
    folder_ = fs::temp_directory_path() / ("rovit_mapping_" + std::to_string(::getpid()) + "_" +
                                           ::testing::UnitTest::GetInstance()->current_test_info()->name());
    fs::create_directories(folder_);
  }
  void TearDown() override { fs::remove_all(folder_); }

  fs::path folder_;
};

}  // namespace

// MAPPING
TEST_F(Mapping, SmallDesignMapsOntoTinyLibrary) {
  auto result = rovit::mapOntoLibrary(cases() / "map_small.v", tinyLibrary(), folder_ / "logs");
  EXPECT_TRUE(result.pass) << result.message;
  auto log = rovit::readFile(folder_ / "logs" / "tiny_inv_nand2_buf.yosys.log");
  EXPECT_NE(log.find("tiny_nand2"), std::string::npos) << log;
  EXPECT_NE(log.find("tiny_inv"), std::string::npos);
}

TEST_F(Mapping, LibraryWithoutBufferMaps) {
  // ABC's default &nf mapper crashes on a library without a buffer
  auto library = cases() / "liberty" / "tiny_inv_nand2_nand3.lib";
  auto result = rovit::mapOntoLibrary(cases() / "map_small.v", library, folder_ / "logs");
  EXPECT_TRUE(result.pass) << result.message;
  auto log = rovit::readFile(folder_ / "logs" / "tiny_inv_nand2_nand3.yosys.log");
  EXPECT_NE(log.find("tiny_nand3"), std::string::npos);
}

TEST_F(Mapping, MissingLibraryFails) {
  auto result = rovit::mapOntoLibrary(cases() / "map_small.v", folder_ / "absent.lib", folder_ / "logs");
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.message.find("absent.lib"), std::string::npos) << result.message;

  auto noDesign = rovit::mapOntoLibrary(folder_ / "absent.v", tinyLibrary(), folder_ / "logs");
  EXPECT_FALSE(noDesign.pass);
}

TEST_F(Mapping, GarbledLibraryFails) {
  auto text = rovit::readFile(tinyLibrary());
  auto garbled = folder_ / "garbled.lib";
  rovit::writeFileAtomic(garbled, text.substr(0, text.find("cell (tiny_nand2)")) + "  cell (tiny_nand2 {\n");
  auto result = rovit::mapOntoLibrary(cases() / "map_small.v", garbled, folder_ / "logs");
  EXPECT_FALSE(result.pass) << result.message;

  auto empty = folder_ / "empty.lib";
  rovit::writeFileAtomic(empty, "");
  EXPECT_FALSE(rovit::mapOntoLibrary(cases() / "map_small.v", empty, folder_ / "logs").pass);
}

TEST_F(Mapping, FlipFlopStaysUnmapped) {
  auto result = rovit::mapOntoLibrary(cases() / "map_with_flop.v", tinyLibrary(), folder_ / "logs");
  EXPECT_FALSE(result.pass) << result.message;
  auto log = rovit::readFile(folder_ / "logs" / "tiny_inv_nand2_buf.yosys.log");
  EXPECT_NE(log.find("selection is not empty: t:$*"), std::string::npos) << log;
}

// CELLS PLACED
namespace {

std::string statSample() { return rovit::readFile(cases() / "map" / "stat_mux_xor.json"); }

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  auto position = text.find(from);
  if (position == std::string::npos) throw std::logic_error("sample lacks " + from);
  return text.replace(position, from.size(), to);
}

// The cell list of the design section, which follows the module's own
std::string designList(const std::string& text) { return text.substr(text.find("\"design\"")); }

}  // namespace

TEST(StatCells, ReadsTheDesignsCellList) {
  auto cells = rovit::parseStatCells(statSample(), "stat.json");
  EXPECT_EQ(cells, (std::map<std::string, int>{{"tiny_mux2", 1}, {"tiny_xor2", 2}}));
}

TEST(StatCells, MissingOrGarbledListFails) {
  auto text = statSample();
  auto head = text.substr(0, text.find("\"design\""));
  auto design = designList(text);
  EXPECT_THROW(rovit::parseStatCells(head + "}", "no_design.json"), rovit::Error);
  EXPECT_THROW(rovit::parseStatCells(head + replaced(design, "\"num_cells_by_type\"", "\"cells\""), "no_list.json"),
               rovit::Error);
  for (const char* garbled : {"\"tiny_xor2\": 2.5", "\"tiny_xor2\": two", "\"tiny_xor2\": 0", "\"tiny_xor2\": -2",
                              "tiny_xor2: 2", "\"tiny_xor2\" 2", "\"tiny_xor2\": 2,", "\"tiny_mux2\": 1"}) {
    auto broken = head + replaced(design, "\"tiny_xor2\": 2", garbled);
    EXPECT_THROW(rovit::parseStatCells(broken, "garbled.json"), rovit::Error) << garbled;
  }
  auto empty = head + replaced(replaced(design, "\"tiny_mux2\": 1,", ""), "\"tiny_xor2\": 2", "");
  EXPECT_THROW(rovit::parseStatCells(empty, "empty.json"), rovit::Error);
  EXPECT_THROW(rovit::parseStatCells("", "blank.json"), rovit::Error);
}

TEST_F(Mapping, MuxOfXorsPlacesTheMuxAndTheXor) {
  auto library = cases() / "liberty" / "tiny_mux_xor.lib";
  auto result = rovit::mapOntoLibrary(cases() / "map_mux_xor.v", library, folder_ / "logs", {"tiny_mux2", "tiny_xor2"});
  EXPECT_TRUE(result.pass) << result.message;
  EXPECT_EQ(result.cells, (std::map<std::string, int>{{"tiny_mux2", 1}, {"tiny_xor2", 2}}));
}

TEST_F(Mapping, RequiredCellThatIsNotPlacedFails) {
  auto library = cases() / "liberty" / "tiny_mux_xor.lib";
  auto result = rovit::mapOntoLibrary(cases() / "map_mux_xor.v", library, folder_ / "logs", {"tiny_xor2", "tiny_buf"});
  EXPECT_FALSE(result.pass);
  EXPECT_NE(result.message.find("ABC placed no tiny_buf"), std::string::npos) << result.message;
  EXPECT_EQ(result.cells.count("tiny_xor2"), 1U);

  // a library without a mux or an XOR maps the design from NANDs, which the check must refuse
  auto plain = rovit::mapOntoLibrary(cases() / "map_mux_xor.v", tinyLibrary(), folder_ / "logs", {"tiny_mux2"});
  EXPECT_FALSE(plain.pass);
  EXPECT_NE(plain.message.find("ABC placed no tiny_mux2"), std::string::npos) << plain.message;
  EXPECT_GT(plain.cells.count("tiny_nand2"), 0U);
}
