# forge::veriloga -- placeholder until its package lands.
namespace eval forge::veriloga {}
package provide forge::veriloga 0.1
