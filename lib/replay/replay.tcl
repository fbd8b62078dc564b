# forge::replay -- placeholder until its package lands.
namespace eval forge::replay {}
package provide forge::replay 0.1
